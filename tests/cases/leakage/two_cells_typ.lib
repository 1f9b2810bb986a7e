/* ==================================================================
   two_cells_typ.lib  bo_fa_1 and bo_maj3_1 at typ, made-up values
   ================================================================== */

library (bo_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (bo_fa_1) {
    area : 18.144;
    cell_leakage_power : 110;
    leakage_power () {
      value : 130;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 95;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 105;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 140;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 100;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 150;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 85;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 75;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.004;
    }
    pin (CO) {
      direction : output;
      function : "(A&B)|(A&CI)|(B&CI)";
    }
    pin (S) {
      direction : output;
      function : "A^B^CI";
    }
  }
  cell (bo_maj3_1) {
    area : 12.7008;
    cell_leakage_power : 100;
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
      value : 120;
      when : "A&!B&C";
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
