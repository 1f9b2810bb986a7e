/* ==================================================================
   unannotated_fa.lib  bo_fa_1 with leakage and zero-delay arcs
   ================================================================== */

/* Every arc of bo_fa_1 has a cell delay of 0 and a real slew, while
   the leakage rows are present, so a block timed with this file reads
   as a whole report and only the arc check can find the fault. */

library (bo_stdcell_unannotated) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (bo_fa_1) {
    area : 32.6592;
    cell_leakage_power : 225.4;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (CI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (S) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A^B^CI)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
    pin (CO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "((A*B)+(A*CI)+(B*CI))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
  cell (bo_maj3_1) {
    area : 32.6592;
    cell_leakage_power : 100.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.007;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "((A*B)+(A*C)+(B*C))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
