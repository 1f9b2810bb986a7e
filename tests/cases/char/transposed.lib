/* ==================================================================
   transposed.lib  rise_transition of X with its indices swapped
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.18");
  }
  cell (bo_maj3_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0034;
      max_transition : 1.263;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.05, 0.35, 0.95", \
            "0.10, 0.40, 1.00", \
            "0.25, 0.55, 1.15" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.030, 0.031, 0.032", \
            "0.500, 0.510, 0.520", \
            "1.300, 1.310, 1.320" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.04, 0.30, 0.80", \
            "0.09, 0.35, 0.85", \
            "0.20, 0.46, 0.96" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.025, 0.390, 0.900", \
            "0.026, 0.391, 0.901", \
            "0.030, 0.395, 0.905" \
          );
        }
      }
    }
  }
}
