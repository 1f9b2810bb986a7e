/* ==================================================================
   missing_state.lib  bo_maj3_1 without the state A=1 B=0 C=1
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (bo_maj3_1) {
    area : 12.7008;
    cell_leakage_power : 97.1429;
    leakage_power () {
      value : 110;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 120;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 100;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 100;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 100;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 90;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 60;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(A&C)|(B&C)";
    }
  }
}
