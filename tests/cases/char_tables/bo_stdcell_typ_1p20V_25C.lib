/* ==================================================================
   bo_stdcell_typ_1p20V_25C.lib  A to S in two groups, B to S in one
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (bo_fa_1) {
    cell_leakage_power : 123.44;
    pin (A) {
      direction : input;
      capacitance : 0.00512;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00431;
    }
    pin (S) {
      direction : output;
      function : "A^B";

      /* Slower rise in the first group */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.100, 0.250, 0.500", \
            "0.150, 0.300, 0.550", \
            "0.200, 0.350, 0.600" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.080, 0.150, 0.400", \
            "0.120, 0.200, 0.450", \
            "0.160, 0.250, 0.500" \
          );
        }
      }

      /* Slower fall in the second group */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.090, 0.200, 0.450", \
            "0.130, 0.250, 0.500", \
            "0.170, 0.300, 0.550" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.100, 0.230, 0.480", \
            "0.140, 0.280, 0.530", \
            "0.180, 0.330, 0.580" \
          );
        }
      }

      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.110, 0.260, 0.510", \
            "0.160, 0.310, 0.560", \
            "0.210, 0.360, 0.610" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.090, 0.160, 0.410", \
            "0.130, 0.210, 0.460", \
            "0.170, 0.260, 0.510" \
          );
        }
      }
    }
  }
}
