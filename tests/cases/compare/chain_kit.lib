/* chain_kit.lib  Hand-written library for the kit comparison tests */

library (chain_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (demo_inv) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.010, 0.050", "0.030, 0.070");
        }
        rise_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.020, 0.100", "0.040, 0.120");
        }
        cell_fall (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.008, 0.040", "0.024, 0.056");
        }
        fall_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.016, 0.080", "0.032, 0.096");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0010, 0.0020", "0.0030, 0.0040");
        }
        fall_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0005, 0.0010", "0.0015, 0.0020");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
  }
  cell (demo_nand2) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.012, 0.060", "0.036, 0.084");
        }
        rise_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.020, 0.100", "0.040, 0.120");
        }
        cell_fall (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.010, 0.050", "0.030, 0.070");
        }
        fall_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.016, 0.080", "0.032, 0.096");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.014, 0.070", "0.042, 0.098");
        }
        rise_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.020, 0.100", "0.040, 0.120");
        }
        cell_fall (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.012, 0.060", "0.036, 0.084");
        }
        fall_transition (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.016, 0.080", "0.032, 0.096");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0012, 0.0022", "0.0032, 0.0042");
        }
        fall_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0006, 0.0011", "0.0016, 0.0021");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0014, 0.0024", "0.0034, 0.0044");
        }
        fall_power (demo_2x2) {
          index_1 ("0.02, 0.10");
          index_2 ("0.001, 0.021");
          values ("0.0007, 0.0012", "0.0017, 0.0022");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.005;
    }
  }
  cell (demo_oai) {
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "(!A1 * A2)";
        cell_rise (scalar) {
          values ("0.031");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.032");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (demo_xor2) {
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (scalar) {
          values ("0.041");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (scalar) {
          values ("0.042");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
