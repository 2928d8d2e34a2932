* ==========================================================================================
* daub_ls.spice  rail to 1.2 V down-shifter, low without the rail
* ==========================================================================================
* n1 is an hv NAND of in_r and the rail itself, so out is forced low when the rail is absent. Below
* about 0.4 V of rail the rail's PMOS holds n1 at vdd and its NMOS is open, whatever in_r does. With
* in_r following the rail, out rises at 0.68-0.74 V of rail and falls at 0.40-0.70 V over the corners.
.subckt daub_ls vrail vdd vss in_r out
* pull-down, in_r and vrail in series
* W/L 1/0.45 pulls n1 down in under 1 ns with Vgs >= 1.8 V.
XMNA n1 in_r nx vss sg13_hv_nmos w=1u l=0.45u
XMNB nx vrail vss vss sg13_hv_nmos w=1u l=0.45u
* pull-ups, either gate low
* W/L 2/0.45 gives tens of uA at |Vgs| = 1.08 V (slow), a few ns into about 5 fF. A gate at the rail
* (at or above vdd) turns the hv PMOS off, so neither state draws static current.
XMPA n1 in_r vdd vdd sg13_hv_pmos w=2u l=0.45u
XMPB n1 vrail vdd vdd sg13_hv_pmos w=2u l=0.45u
* output, out = in_r AND rail present
XINV out n1 vdd vss sg13g2_inv_1
* estimated wire loads
cw_n1 n1 vss 2f
cw_nx nx vss 1f
.ends daub_ls
