/* ==================================================================
   bo_stdcell_slow_1p08V_125C.lib  A to S in two groups, B to S in one
   ================================================================== */

library (bo_stdcell_slow_1p08V_125C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (bo_fa_1) {
    cell_leakage_power : 987.66;
    pin (A) {
      direction : input;
      capacitance : 0.00498;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00417;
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
            "0.200, 0.380, 0.700", \
            "0.260, 0.450, 0.780", \
            "0.320, 0.520, 0.860" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.150, 0.270, 0.600", \
            "0.200, 0.330, 0.660", \
            "0.250, 0.390, 0.720" \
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
            "0.180, 0.350, 0.670", \
            "0.240, 0.420, 0.750", \
            "0.300, 0.490, 0.830" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.170, 0.300, 0.630", \
            "0.220, 0.360, 0.690", \
            "0.270, 0.420, 0.750" \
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
            "0.210, 0.390, 0.710", \
            "0.270, 0.460, 0.790", \
            "0.330, 0.530, 0.870" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.160, 0.280, 0.610", \
            "0.210, 0.340, 0.670", \
            "0.260, 0.400, 0.730" \
          );
        }
      }
    }
  }
}
