/* small.lib  Hand-written library for the Liberty reader tests */

library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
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
  cell (demo_nand2) {
    cell_leakage_power : 25;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20;
      when : "!A&B";
    }
    leakage_power () {
      value : 30;
      when : "A*!B";
    }
    leakage_power () {
      value : 40;
      when : "(A*B)";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (demo_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02, 0.05");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023" \
          );
        }
        cell_fall (demo_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02, 0.05");
          values ( \
            "0.031, 0.032, 0.033", \
            "0.041, 0.042, 0.043" \
          );
        }
      }
    }
  }
  cell (demo_inv) {
    leakage_power () {
      value : 5;
      when : "A&!Y";
    }
  }
}
