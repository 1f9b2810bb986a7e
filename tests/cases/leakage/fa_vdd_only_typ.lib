/* ==================================================================
   fa_vdd_only_typ.lib  bo_fa_1 at typ with supply-only leakage
   ==================================================================
   Values are the leakage_power of bo_fa_1 in lib/bo_stdcell_typ_1p20V_25C.lib
   at commit dbaf448, when the characteriser counted the supply alone. */

library (bo_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (bo_fa_1) {
    area : 32.6592;
    cell_leakage_power : 225.39;
    leakage_power () {
      value : 260.597;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 269.286;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 242.211;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 210.145;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 231.62;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 230.603;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 200.87;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 157.792;
      when : "A&B&CI";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CI) {
      direction : input;
    }
    pin (CO) {
      direction : output;
    }
    pin (S) {
      direction : output;
    }
  }
}
