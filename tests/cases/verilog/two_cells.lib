/*
 * two_cells.lib
 * Case for tests/test_verilog_specify.py. The values are made up and
 * every table position holds its own value.
 */

library (bo_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (bo_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : bo_stdcell_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  cell (bo_fa_1) {
    area : 32.6592;
    cell_leakage_power : 150.5;
    leakage_power () {
      value : 150.5;
      when : "!A&!B&!CI";
    }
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
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (CI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (S) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A^B^CI)";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&!CI)|(B&CI)";
        sdf_cond : "(B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.10007, 0.10107, 0.10207, 0.10307, 0.10407", \
            "0.11007, 0.11107, 0.11207, 0.11307, 0.11407", \
            "0.12007, 0.12107, 0.12207, 0.12307, 0.12407", \
            "0.13007, 0.13107, 0.13207, 0.13307, 0.13407", \
            "0.14007, 0.14107, 0.14207, 0.14307, 0.14407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.20007, 0.20107, 0.20207, 0.20307, 0.20407", \
            "0.21007, 0.21107, 0.21207, 0.21307, 0.21407", \
            "0.22007, 0.22107, 0.22207, 0.22307, 0.22407", \
            "0.23007, 0.23107, 0.23207, 0.23307, 0.23407", \
            "0.24007, 0.24107, 0.24207, 0.24307, 0.24407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.30007, 0.30107, 0.30207, 0.30307, 0.30407", \
            "0.31007, 0.31107, 0.31207, 0.31307, 0.31407", \
            "0.32007, 0.32107, 0.32207, 0.32307, 0.32407", \
            "0.33007, 0.33107, 0.33207, 0.33307, 0.33407", \
            "0.34007, 0.34107, 0.34207, 0.34307, 0.34407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.40007, 0.40107, 0.40207, 0.40307, 0.40407", \
            "0.41007, 0.41107, 0.41207, 0.41307, 0.41407", \
            "0.42007, 0.42107, 0.42207, 0.42307, 0.42407", \
            "0.43007, 0.43107, 0.43207, 0.43307, 0.43407", \
            "0.44007, 0.44107, 0.44207, 0.44307, 0.44407" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CI)|(B&!CI)";
        sdf_cond : "(B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.50007, 0.50107, 0.50207, 0.50307, 0.50407", \
            "0.51007, 0.51107, 0.51207, 0.51307, 0.51407", \
            "0.52007, 0.52107, 0.52207, 0.52307, 0.52407", \
            "0.53007, 0.53107, 0.53207, 0.53307, 0.53407", \
            "0.54007, 0.54107, 0.54207, 0.54307, 0.54407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.60007, 0.60107, 0.60207, 0.60307, 0.60407", \
            "0.61007, 0.61107, 0.61207, 0.61307, 0.61407", \
            "0.62007, 0.62107, 0.62207, 0.62307, 0.62407", \
            "0.63007, 0.63107, 0.63207, 0.63307, 0.63407", \
            "0.64007, 0.64107, 0.64207, 0.64307, 0.64407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.70007, 0.70107, 0.70207, 0.70307, 0.70407", \
            "0.71007, 0.71107, 0.71207, 0.71307, 0.71407", \
            "0.72007, 0.72107, 0.72207, 0.72307, 0.72407", \
            "0.73007, 0.73107, 0.73207, 0.73307, 0.73407", \
            "0.74007, 0.74107, 0.74207, 0.74307, 0.74407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.80007, 0.80107, 0.80207, 0.80307, 0.80407", \
            "0.81007, 0.81107, 0.81207, 0.81307, 0.81407", \
            "0.82007, 0.82107, 0.82207, 0.82307, 0.82407", \
            "0.83007, 0.83107, 0.83207, 0.83307, 0.83407", \
            "0.84007, 0.84107, 0.84207, 0.84307, 0.84407" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CI)|(A&CI)";
        sdf_cond : "(A == 1'b0 && CI == 1'b0) || (A == 1'b1 && CI == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.90007, 0.90107, 0.90207, 0.90307, 0.90407", \
            "0.91007, 0.91107, 0.91207, 0.91307, 0.91407", \
            "0.92007, 0.92107, 0.92207, 0.92307, 0.92407", \
            "0.93007, 0.93107, 0.93207, 0.93307, 0.93407", \
            "0.94007, 0.94107, 0.94207, 0.94307, 0.94407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.00007, 1.00107, 1.00207, 1.00307, 1.00407", \
            "1.01007, 1.01107, 1.01207, 1.01307, 1.01407", \
            "1.02007, 1.02107, 1.02207, 1.02307, 1.02407", \
            "1.03007, 1.03107, 1.03207, 1.03307, 1.03407", \
            "1.04007, 1.04107, 1.04207, 1.04307, 1.04407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.10007, 1.10107, 1.10207, 1.10307, 1.10407", \
            "1.11007, 1.11107, 1.11207, 1.11307, 1.11407", \
            "1.12007, 1.12107, 1.12207, 1.12307, 1.12407", \
            "1.13007, 1.13107, 1.13207, 1.13307, 1.13407", \
            "1.14007, 1.14107, 1.14207, 1.14307, 1.14407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.20007, 1.20107, 1.20207, 1.20307, 1.20407", \
            "1.21007, 1.21107, 1.21207, 1.21307, 1.21407", \
            "1.22007, 1.22107, 1.22207, 1.22307, 1.22407", \
            "1.23007, 1.23107, 1.23207, 1.23307, 1.23407", \
            "1.24007, 1.24107, 1.24207, 1.24307, 1.24407" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CI)|(A&!CI)";
        sdf_cond : "(A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.30007, 1.30107, 1.30207, 1.30307, 1.30407", \
            "1.31007, 1.31107, 1.31207, 1.31307, 1.31407", \
            "1.32007, 1.32107, 1.32207, 1.32307, 1.32407", \
            "1.33007, 1.33107, 1.33207, 1.33307, 1.33407", \
            "1.34007, 1.34107, 1.34207, 1.34307, 1.34407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.40007, 1.40107, 1.40207, 1.40307, 1.40407", \
            "1.41007, 1.41107, 1.41207, 1.41307, 1.41407", \
            "1.42007, 1.42107, 1.42207, 1.42307, 1.42407", \
            "1.43007, 1.43107, 1.43207, 1.43307, 1.43407", \
            "1.44007, 1.44107, 1.44207, 1.44307, 1.44407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.50007, 1.50107, 1.50207, 1.50307, 1.50407", \
            "1.51007, 1.51107, 1.51207, 1.51307, 1.51407", \
            "1.52007, 1.52107, 1.52207, 1.52307, 1.52407", \
            "1.53007, 1.53107, 1.53207, 1.53307, 1.53407", \
            "1.54007, 1.54107, 1.54207, 1.54307, 1.54407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.60007, 1.60107, 1.60207, 1.60307, 1.60407", \
            "1.61007, 1.61107, 1.61207, 1.61307, 1.61407", \
            "1.62007, 1.62107, 1.62207, 1.62307, 1.62407", \
            "1.63007, 1.63107, 1.63207, 1.63307, 1.63407", \
            "1.64007, 1.64107, 1.64207, 1.64307, 1.64407" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.70007, 1.70107, 1.70207, 1.70307, 1.70407", \
            "1.71007, 1.71107, 1.71207, 1.71307, 1.71407", \
            "1.72007, 1.72107, 1.72207, 1.72307, 1.72407", \
            "1.73007, 1.73107, 1.73207, 1.73307, 1.73407", \
            "1.74007, 1.74107, 1.74207, 1.74307, 1.74407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.80007, 1.80107, 1.80207, 1.80307, 1.80407", \
            "1.81007, 1.81107, 1.81207, 1.81307, 1.81407", \
            "1.82007, 1.82107, 1.82207, 1.82307, 1.82407", \
            "1.83007, 1.83107, 1.83207, 1.83307, 1.83407", \
            "1.84007, 1.84107, 1.84207, 1.84307, 1.84407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.90007, 1.90107, 1.90207, 1.90307, 1.90407", \
            "1.91007, 1.91107, 1.91207, 1.91307, 1.91407", \
            "1.92007, 1.92107, 1.92207, 1.92307, 1.92407", \
            "1.93007, 1.93107, 1.93207, 1.93307, 1.93407", \
            "1.94007, 1.94107, 1.94207, 1.94307, 1.94407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.00007, 2.00107, 2.00207, 2.00307, 2.00407", \
            "2.01007, 2.01107, 2.01207, 2.01307, 2.01407", \
            "2.02007, 2.02107, 2.02207, 2.02307, 2.02407", \
            "2.03007, 2.03107, 2.03207, 2.03307, 2.03407", \
            "2.04007, 2.04107, 2.04207, 2.04307, 2.04407" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.10007, 2.10107, 2.10207, 2.10307, 2.10407", \
            "2.11007, 2.11107, 2.11207, 2.11307, 2.11407", \
            "2.12007, 2.12107, 2.12207, 2.12307, 2.12407", \
            "2.13007, 2.13107, 2.13207, 2.13307, 2.13407", \
            "2.14007, 2.14107, 2.14207, 2.14307, 2.14407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.20007, 2.20107, 2.20207, 2.20307, 2.20407", \
            "2.21007, 2.21107, 2.21207, 2.21307, 2.21407", \
            "2.22007, 2.22107, 2.22207, 2.22307, 2.22407", \
            "2.23007, 2.23107, 2.23207, 2.23307, 2.23407", \
            "2.24007, 2.24107, 2.24207, 2.24307, 2.24407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.30007, 2.30107, 2.30207, 2.30307, 2.30407", \
            "2.31007, 2.31107, 2.31207, 2.31307, 2.31407", \
            "2.32007, 2.32107, 2.32207, 2.32307, 2.32407", \
            "2.33007, 2.33107, 2.33207, 2.33307, 2.33407", \
            "2.34007, 2.34107, 2.34207, 2.34307, 2.34407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.40007, 2.40107, 2.40207, 2.40307, 2.40407", \
            "2.41007, 2.41107, 2.41207, 2.41307, 2.41407", \
            "2.42007, 2.42107, 2.42207, 2.42307, 2.42407", \
            "2.43007, 2.43107, 2.43207, 2.43307, 2.43407", \
            "2.44007, 2.44107, 2.44207, 2.44307, 2.44407" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CI)|(B&CI)";
        rise_power (scalar) {
          values ("0.0021");
        }
        fall_power (scalar) {
          values ("0.0019");
        }
      }
    }
    pin (CO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "((A*B)+(A*CI)+(B*CI))";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&CI)|(B&!CI)";
        sdf_cond : "(B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.50007, 2.50107, 2.50207, 2.50307, 2.50407", \
            "2.51007, 2.51107, 2.51207, 2.51307, 2.51407", \
            "2.52007, 2.52107, 2.52207, 2.52307, 2.52407", \
            "2.53007, 2.53107, 2.53207, 2.53307, 2.53407", \
            "2.54007, 2.54107, 2.54207, 2.54307, 2.54407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.60007, 2.60107, 2.60207, 2.60307, 2.60407", \
            "2.61007, 2.61107, 2.61207, 2.61307, 2.61407", \
            "2.62007, 2.62107, 2.62207, 2.62307, 2.62407", \
            "2.63007, 2.63107, 2.63207, 2.63307, 2.63407", \
            "2.64007, 2.64107, 2.64207, 2.64307, 2.64407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.70007, 2.70107, 2.70207, 2.70307, 2.70407", \
            "2.71007, 2.71107, 2.71207, 2.71307, 2.71407", \
            "2.72007, 2.72107, 2.72207, 2.72307, 2.72407", \
            "2.73007, 2.73107, 2.73207, 2.73307, 2.73407", \
            "2.74007, 2.74107, 2.74207, 2.74307, 2.74407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.80007, 2.80107, 2.80207, 2.80307, 2.80407", \
            "2.81007, 2.81107, 2.81207, 2.81307, 2.81407", \
            "2.82007, 2.82107, 2.82207, 2.82307, 2.82407", \
            "2.83007, 2.83107, 2.83207, 2.83307, 2.83407", \
            "2.84007, 2.84107, 2.84207, 2.84307, 2.84407" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&CI)|(A&!CI)";
        sdf_cond : "(A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.90007, 2.90107, 2.90207, 2.90307, 2.90407", \
            "2.91007, 2.91107, 2.91207, 2.91307, 2.91407", \
            "2.92007, 2.92107, 2.92207, 2.92307, 2.92407", \
            "2.93007, 2.93107, 2.93207, 2.93307, 2.93407", \
            "2.94007, 2.94107, 2.94207, 2.94307, 2.94407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.00007, 3.00107, 3.00207, 3.00307, 3.00407", \
            "3.01007, 3.01107, 3.01207, 3.01307, 3.01407", \
            "3.02007, 3.02107, 3.02207, 3.02307, 3.02407", \
            "3.03007, 3.03107, 3.03207, 3.03307, 3.03407", \
            "3.04007, 3.04107, 3.04207, 3.04307, 3.04407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.10007, 3.10107, 3.10207, 3.10307, 3.10407", \
            "3.11007, 3.11107, 3.11207, 3.11307, 3.11407", \
            "3.12007, 3.12107, 3.12207, 3.12307, 3.12407", \
            "3.13007, 3.13107, 3.13207, 3.13307, 3.13407", \
            "3.14007, 3.14107, 3.14207, 3.14307, 3.14407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.20007, 3.20107, 3.20207, 3.20307, 3.20407", \
            "3.21007, 3.21107, 3.21207, 3.21307, 3.21407", \
            "3.22007, 3.22107, 3.22207, 3.22307, 3.22407", \
            "3.23007, 3.23107, 3.23207, 3.23307, 3.23407", \
            "3.24007, 3.24107, 3.24207, 3.24307, 3.24407" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.30007, 3.30107, 3.30207, 3.30307, 3.30407", \
            "3.31007, 3.31107, 3.31207, 3.31307, 3.31407", \
            "3.32007, 3.32107, 3.32207, 3.32307, 3.32407", \
            "3.33007, 3.33107, 3.33207, 3.33307, 3.33407", \
            "3.34007, 3.34107, 3.34207, 3.34307, 3.34407" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.40007, 3.40107, 3.40207, 3.40307, 3.40407", \
            "3.41007, 3.41107, 3.41207, 3.41307, 3.41407", \
            "3.42007, 3.42107, 3.42207, 3.42307, 3.42407", \
            "3.43007, 3.43107, 3.43207, 3.43307, 3.43407", \
            "3.44007, 3.44107, 3.44207, 3.44307, 3.44407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.50007, 3.50107, 3.50207, 3.50307, 3.50407", \
            "3.51007, 3.51107, 3.51207, 3.51307, 3.51407", \
            "3.52007, 3.52107, 3.52207, 3.52307, 3.52407", \
            "3.53007, 3.53107, 3.53207, 3.53307, 3.53407", \
            "3.54007, 3.54107, 3.54207, 3.54307, 3.54407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.60007, 3.60107, 3.60207, 3.60307, 3.60407", \
            "3.61007, 3.61107, 3.61207, 3.61307, 3.61407", \
            "3.62007, 3.62107, 3.62207, 3.62307, 3.62407", \
            "3.63007, 3.63107, 3.63207, 3.63307, 3.63407", \
            "3.64007, 3.64107, 3.64207, 3.64307, 3.64407" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CI)|(B&!CI)";
        rise_power (scalar) {
          values ("0.0021");
        }
        fall_power (scalar) {
          values ("0.0019");
        }
      }
    }
  }
  cell (bo_maj3_1) {
    area : 21.7728;
    cell_leakage_power : 150.5;
    leakage_power () {
      value : 150.5;
      when : "!A&!B&!C";
    }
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
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0072;
      rise_capacitance : 0.0073;
      fall_capacitance : 0.0071;
      max_transition : 1.263;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "((A*B)+(A*C)+(B*C))";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&C)|(B&!C)";
        sdf_cond : "(B == 1'b0 && C == 1'b1) || (B == 1'b1 && C == 1'b0)";
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.70007, 3.70107, 3.70207, 3.70307, 3.70407", \
            "3.71007, 3.71107, 3.71207, 3.71307, 3.71407", \
            "3.72007, 3.72107, 3.72207, 3.72307, 3.72407" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.80007, 3.80107, 3.80207, 3.80307, 3.80407", \
            "3.81007, 3.81107, 3.81207, 3.81307, 3.81407", \
            "3.82007, 3.82107, 3.82207, 3.82307, 3.82407" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.90007, 3.90107, 3.90207, 3.90307, 3.90407", \
            "3.91007, 3.91107, 3.91207, 3.91307, 3.91407", \
            "3.92007, 3.92107, 3.92207, 3.92307, 3.92407" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.00007, 4.00107, 4.00207, 4.00307, 4.00407", \
            "4.01007, 4.01107, 4.01207, 4.01307, 4.01407", \
            "4.02007, 4.02107, 4.02207, 4.02307, 4.02407" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&C)|(A&!C)";
        sdf_cond : "(A == 1'b0 && C == 1'b1) || (A == 1'b1 && C == 1'b0)";
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.10007, 4.10107, 4.10207, 4.10307, 4.10407", \
            "4.11007, 4.11107, 4.11207, 4.11307, 4.11407", \
            "4.12007, 4.12107, 4.12207, 4.12307, 4.12407" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.20007, 4.20107, 4.20207, 4.20307, 4.20407", \
            "4.21007, 4.21107, 4.21207, 4.21307, 4.21407", \
            "4.22007, 4.22107, 4.22207, 4.22307, 4.22407" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.30007, 4.30107, 4.30207, 4.30307, 4.30407", \
            "4.31007, 4.31107, 4.31207, 4.31307, 4.31407", \
            "4.32007, 4.32107, 4.32207, 4.32307, 4.32407" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.40007, 4.40107, 4.40207, 4.40307, 4.40407", \
            "4.41007, 4.41107, 4.41207, 4.41307, 4.41407", \
            "4.42007, 4.42107, 4.42207, 4.42307, 4.42407" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)";
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.50007, 4.50107, 4.50207, 4.50307, 4.50407", \
            "4.51007, 4.51107, 4.51207, 4.51307, 4.51407", \
            "4.52007, 4.52107, 4.52207, 4.52307, 4.52407" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.60007, 4.60107, 4.60207, 4.60307, 4.60407", \
            "4.61007, 4.61107, 4.61207, 4.61307, 4.61407", \
            "4.62007, 4.62107, 4.62207, 4.62307, 4.62407" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.70007, 4.70107, 4.70207, 4.70307, 4.70407", \
            "4.71007, 4.71107, 4.71207, 4.71307, 4.71407", \
            "4.72007, 4.72107, 4.72207, 4.72307, 4.72407" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.80007, 4.80107, 4.80207, 4.80307, 4.80407", \
            "4.81007, 4.81107, 4.81207, 4.81307, 4.81407", \
            "4.82007, 4.82107, 4.82207, 4.82307, 4.82407" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "4.90007, 4.90107, 4.90207, 4.90307, 4.90407", \
            "4.91007, 4.91107, 4.91207, 4.91307, 4.91407", \
            "4.92007, 4.92107, 4.92207, 4.92307, 4.92407" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "5.00007, 5.00107, 5.00207, 5.00307, 5.00407", \
            "5.01007, 5.01107, 5.01207, 5.01307, 5.01407", \
            "5.02007, 5.02107, 5.02207, 5.02307, 5.02407" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "5.10007, 5.10107, 5.10207, 5.10307, 5.10407", \
            "5.11007, 5.11107, 5.11207, 5.11307, 5.11407", \
            "5.12007, 5.12107, 5.12207, 5.12307, 5.12407" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "5.20007, 5.20107, 5.20207, 5.20307, 5.20407", \
            "5.21007, 5.21107, 5.21207, 5.21307, 5.21407", \
            "5.22007, 5.22107, 5.22207, 5.22307, 5.22407" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&C)|(B&!C)";
        rise_power (scalar) {
          values ("0.0021");
        }
        fall_power (scalar) {
          values ("0.0019");
        }
      }
    }
  }
}
