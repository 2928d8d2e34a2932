* ==========================================================================================
* vref.spice  chip's 0.600 V ladder reference, bench part
* ==========================================================================================
.subckt daub_vref_src vref vss
* reference buffer's output
Vref vsrc vss 0.6
Rout vsrc vref 100
.ends daub_vref_src
