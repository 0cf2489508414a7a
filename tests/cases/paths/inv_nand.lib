library (inv_nand) {
  comment : "written for the path tests: made-up tables, a plane in slew and load with small offsets so that every corner differs";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.5, 1.5, 4.5");
  }
  lu_table_template (driver_3x2) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 20, 80");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (driver_3x2) {
    driver_waveform_name : "amquell_ramp:rise";
    values ("0, 6.25", "0, 25", "0, 100");
  }
  normalized_driver_waveform (driver_3x2) {
    driver_waveform_name : "amquell_ramp:fall";
    values ("0, 6.25", "0, 25", "0, 100");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.62;
      driver_waveform_rise : "amquell_ramp:rise";
      driver_waveform_fall : "amquell_ramp:fall";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "7.632, 12.91, 28.51", \
          "11.25, 16.72, 32.91", \
          "24.61, 30.86, 49.39" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "9.232, 14.91, 31.71", \
          "13.15, 19.02, 36.41", \
          "27.71, 34.36, 54.09" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "10.83, 16.91, 34.91", \
          "15.05, 21.32, 39.91", \
          "30.81, 37.86, 58.79" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "12.43, 18.91, 38.11", \
          "16.95, 23.62, 43.41", \
          "33.91, 41.36, 63.49" \
          );
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
    pin (A) {
      direction : input;
      capacitance : 0.43;
      driver_waveform_rise : "amquell_ramp:rise";
      driver_waveform_fall : "amquell_ramp:fall";
    }
    pin (B) {
      direction : input;
      capacitance : 0.47;
      driver_waveform_rise : "amquell_ramp:rise";
      driver_waveform_fall : "amquell_ramp:fall";
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "9.633, 14.91, 30.51", \
          "13.25, 18.72, 34.91", \
          "26.61, 32.86, 51.39" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "11.23, 16.91, 33.71", \
          "15.15, 21.02, 38.41", \
          "29.71, 36.36, 56.09" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "12.83, 18.91, 36.91", \
          "17.05, 23.32, 41.91", \
          "32.81, 39.86, 60.79" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "14.43, 20.91, 40.11", \
          "18.95, 25.62, 45.41", \
          "35.91, 43.36, 65.49" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
          "11.13, 16.41, 32.01", \
          "14.75, 20.22, 36.41", \
          "28.11, 34.36, 52.89" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
          "12.73, 18.41, 35.21", \
          "16.65, 22.52, 39.91", \
          "31.21, 37.86, 57.59" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
          "14.33, 20.41, 38.41", \
          "18.55, 24.82, 43.41", \
          "34.31, 41.36, 62.29" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
          "15.93, 22.41, 41.61", \
          "20.45, 27.12, 46.91", \
          "37.41, 44.86, 66.99" \
          );
        }
      }
    }
  }
}
