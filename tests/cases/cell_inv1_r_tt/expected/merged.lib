library (amquell_asap7sc7p5t_R_tt) {
  comment : "amquell RUN: every table from its own ngspice runs of the kit netlist; corner tt: 7nm_TT.pm, 0.7 V, 25 C; input edge: a straight ramp (amquell_ramp); merged from 1 cell files";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  define (critical_charge_unit, library, string);
  define (critical_charge_min, pin, float);
  define (critical_charge_pulse, pin, string);
  critical_charge_unit : "1fC";
  define (relative_ser_unit, library, string);
  define (relative_ser_basis, library, string);
  define (relative_ser_dexp, cell, float);
  define (relative_ser_physerd, cell, float);
  relative_ser_unit : "relative (um2 x relative flux)";
  relative_ser_basis : "fanout 1 at dexp 5 ps, physerd 5 ps; Qs nmos_drain 1 fC, pmos_drain 1.2 fC; relative flux 1; example values";
  lu_table_template (amquell_delay_7x7_d164f023) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (amquell_driver_7x2_5c666f39) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (amquell_driver_7x2_5c666f39) {
    driver_waveform_name : "amquell_ramp:rise";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 1");
    values ( \
      "0, 6.25", \
      "0, 12.5", \
      "0, 25", \
      "0, 50", \
      "0, 100", \
      "0, 200", \
      "0, 400" \
      );
  }
  normalized_driver_waveform (amquell_driver_7x2_5c666f39) {
    driver_waveform_name : "amquell_ramp:fall";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 1");
    values ( \
      "0, 6.25", \
      "0, 12.5", \
      "0, 25", \
      "0, 50", \
      "0, 100", \
      "0, 200", \
      "0, 400" \
      );
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    relative_ser_dexp : 0.0009731;
    relative_ser_physerd : 0.0003675;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      driver_waveform_rise : "amquell_ramp:rise";
      driver_waveform_fall : "amquell_ramp:fall";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6151;
      rise_capacitance : 0.6151;
      fall_capacitance : 0.6151;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      critical_charge_min : 1.045;
      critical_charge_pulse : "dexp";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (amquell_delay_7x7_d164f023) {
          values ( \
          "6.749, 9.769, 15.68, 27.4, 50.76, 97.43, 190.8", \
          "8.269, 11.3, 17.24, 28.98, 52.35, 99.04, 192.4", \
          "11.28, 14.44, 20.39, 32.17, 55.57, 102.3, 195.6", \
          "15.66, 20.16, 26.78, 38.57, 62.02, 108.8, 202.1", \
          "21.66, 28.3, 37.85, 51.45, 74.94, 121.7, 215.1", \
          "29.64, 39.34, 53.43, 73.18, 100.8, 147.7, 241.1", \
          "40.19, 53.98, 74.49, 103.6, 143.8, 199.4, 293.1" \
          );
        }
        rise_transition (amquell_delay_7x7_d164f023) {
          values ( \
          "8.859, 15.25, 28.02, 53.57, 104.7, 206.9, 411.3", \
          "9.314, 15.38, 28.02, 53.57, 104.7, 206.9, 411.3", \
          "11.29, 16.76, 28.63, 53.59, 104.7, 206.9, 411.3", \
          "16.22, 21.09, 31.79, 55.22, 104.8, 206.9, 411.3", \
          "23.84, 30.51, 40.74, 61.91, 108.4, 207.3, 411.3", \
          "35.24, 44.9, 59.02, 80.05, 122.2, 214.9, 412.4", \
          "52.2, 66.33, 86.86, 116, 158.6, 242.8, 427.9" \
          );
        }
        cell_fall (amquell_delay_7x7_d164f023) {
          values ( \
          "6.023, 8.552, 13.51, 23.35, 42.99, 82.25, 160.7", \
          "7.513, 10.06, 15.05, 24.91, 44.56, 83.82, 162.3", \
          "10.25, 13.13, 18.14, 28.04, 47.71, 86.96, 165.5", \
          "14.09, 18.25, 24.36, 34.31, 54.02, 93.3, 171.8", \
          "19.35, 25.4, 34.19, 46.74, 66.65, 106, 184.5", \
          "26.33, 35.08, 47.88, 66.01, 91.48, 131.3, 209.9", \
          "35.31, 47.84, 66.36, 92.78, 129.6, 181, 260.7" \
          );
        }
        fall_transition (amquell_delay_7x7_d164f023) {
          values ( \
          "6.892, 11.86, 21.81, 41.7, 81.5, 161.1, 320.2", \
          "7.44, 12.08, 21.81, 41.7, 81.5, 161.1, 320.2", \
          "9.421, 13.56, 22.62, 41.82, 81.5, 161.1, 320.2", \
          "13.63, 17.85, 25.94, 43.79, 81.9, 161.1, 320.3", \
          "20.19, 25.83, 34.73, 50.78, 86.17, 162.1, 320.3", \
          "30.58, 38.4, 50.22, 68.37, 100.5, 171, 322.4", \
          "46.99, 58.2, 74.71, 98.99, 135.7, 200, 340.6" \
          );
        }
      }
    }
  }
}
