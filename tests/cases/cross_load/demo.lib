/* demo.lib  Hand-written two-output library for the cross-load tests */

library (demo) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (demo_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (demo_ha) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CO) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (demo_2x2) {
          values ( \
            "0.101, 0.102", \
            "0.111, 0.112" \
          );
        }
        cell_fall (demo_2x2) {
          values ( \
            "0.121, 0.122", \
            "0.131, 0.132" \
          );
        }
      }
    }
    pin (S) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (demo_2x2) {
          values ( \
            "0.201, 0.202", \
            "0.211, 0.212" \
          );
        }
        cell_fall (demo_2x2) {
          values ( \
            "0.221, 0.222", \
            "0.231, 0.232" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (demo_2x2) {
          values ( \
            "0.301, 0.302", \
            "0.311, 0.312" \
          );
        }
        cell_fall (demo_2x2) {
          values ( \
            "0.321, 0.322", \
            "0.331, 0.332" \
          );
        }
      }
    }
  }
}
