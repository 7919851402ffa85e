* The cells of bench serial
* mul_core, extracted by the project
* mul_core
.subckt mul_core a b
.ends
* mul_ota
.subckt mul_ota a b
.ends
