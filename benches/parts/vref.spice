* daub_vref_src: the chip's 0.600 V ladder reference as DAUB sees it (bench part, not IP): a reference
* buffer's output modelled as 0.600 V behind 100 Ohm.
.subckt daub_vref_src vref vss
Vref vsrc vss 0.6
Rout vsrc vref 100
.ends daub_vref_src
