* bo_ha_1.spice  Port line of the extracted half adder, for decks only
.subckt bo_ha_1 CO S A B VDD VSS
.ends bo_ha_1
