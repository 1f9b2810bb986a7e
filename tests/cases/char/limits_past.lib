/* ==================================================================
   limits_past.lib  max_transition of A past its tables' last slew
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (bo_maj3_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0034;
      max_transition : 1.3;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.001, 0.18");
          values ( \
            "0.05, 0.95", \
            "0.25, 1.15" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.001, 0.18");
          values ( \
            "0.004, 0.005", \
            "0.004, 0.005" \
          );
        }
      }
    }
  }
}
