/* ==================================================================
   garbled_number.lib  bo_fa_1 with a garbled power value
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (bo_fa_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0073;
      max_transition : 1.263;
    }
    pin (S) {
      direction : output;
      function : "(A^B^CI)";
      max_capacitance : 0.18;
      internal_power () {
        related_pin : "A";
        when : "!B&CI";
        fall_power (power_1x1) {
          index_1 ("0.0966");
          index_2 ("0.0234");
          values ("0.00380O");
        }
      }
    }
  }
}
