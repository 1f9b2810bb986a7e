/* small_kit.lib  Hand-written library for the kit pair bench tests */

library (small_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (demo_nand2) {
    leakage_power () {
      value : 49;
      when : "!A&!B";
    }
    leakage_power () {
      value : 68;
      when : "!A&B";
    }
    leakage_power () {
      value : 43;
      when : "A*!B";
    }
    leakage_power () {
      value : 165;
      when : "A*B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.020, 0.080", \
            "0.040, 0.130" \
          );
        }
        cell_fall (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.030, 0.120", \
            "0.050, 0.166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (demo_power) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0017, 0.0021", \
            "0.0015, 0.0019" \
          );
        }
        fall_power (demo_power) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0023, 0.0027", \
            "0.0022, 0.0025" \
          );
        }
      }
    }
  }
  cell (demo_maj3) {
    pin (X) {
      direction : "output";
      function : "(A*B)+(A*C)+(B*C)";
      timing () {
        related_pin : "C";
        when : "!A&B";
        cell_rise (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02, 0.08", \
            "0.04, 0.220" \
          );
        }
        cell_fall (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.03, 0.12", \
            "0.05, 0.238" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A&!B";
        cell_rise (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02, 0.08", \
            "0.04, 0.210" \
          );
        }
        cell_fall (demo_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.03, 0.12", \
            "0.05, 0.228" \
          );
        }
      }
    }
  }
}
