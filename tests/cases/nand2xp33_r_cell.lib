library (amquell_asap7sc7p5t_R_tt) {
  comment : "test";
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
  lu_table_template (amquell_delay_3x3_01bb7a4a) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.36, 1.44, 11.52");
  }
  lu_table_template (amquell_delay_3x3_63133a29) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.36, 1.44, 23.04");
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.49;
      fall_capacitance : 0.51;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.49;
      fall_capacitance : 0.51;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 11.52;
      critical_charge_min : 0.782;
      critical_charge_pulse : "dexp";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (amquell_delay_3x3_63133a29) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        rise_transition (amquell_delay_3x3_63133a29) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        cell_fall (amquell_delay_3x3_63133a29) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        fall_transition (amquell_delay_3x3_63133a29) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (amquell_delay_3x3_01bb7a4a) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        rise_transition (amquell_delay_3x3_01bb7a4a) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        cell_fall (amquell_delay_3x3_01bb7a4a) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
        fall_transition (amquell_delay_3x3_01bb7a4a) {
          values ( \
          "10, 11, 12", \
          "11, 12, 13", \
          "12, 13, 14" \
          );
        }
      }
    }
  }
}
