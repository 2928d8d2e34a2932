* daub_ls: DAUB down-shifter, channel rail (0 / vrail, 1.8-3.3 V) -> 1.2 V domain, non-inverting
* (DAUB architecture, section Blocks); used for ok_r -> ok and rdy_r -> rdy.
* An hv NAND on vdd takes in_r and vrail itself: its hv gates stand the 3.3 V input, its hv PMOS are off
* with a gate at or above vdd, so neither state draws static current. The vrail input is the
* vdd-side hv device gated from the rail that forces out low when the rail is absent: with vrail
* below ~0.4 V its PMOS holds n1 at vdd and its series NMOS is open, whatever in_r does (with in_r
* following the rail, out rises at 0.68-0.74 V of rail and falls at 0.40-0.70 V over corners). No latch.
* A kit inverter restores the 1.2 V level and drives the deglitcher's input.
.subckt daub_ls vrail vdd vss in_r out
* pull-down: in_r and vrail in series. W/L 1/0.45: with Vgs >= 1.8 V each pulls n1 down in < 1 ns.
XMNA n1 in_r nx vss sg13_hv_nmos w=1u l=0.45u
XMNB nx vrail vss vss sg13_hv_nmos w=1u l=0.45u
* pull-ups: either gate low lifts n1 to vdd. W/L 2/0.45 gives tens of uA at |Vgs| = 1.08 V (slow),
* a few ns into ~5 fF; with a gate at the rail (>= vdd) the PMOS is off, no static current.
XMPA n1 in_r vdd vdd sg13_hv_pmos w=2u l=0.45u
XMPB n1 vrail vdd vdd sg13_hv_pmos w=2u l=0.45u
* output: out = not n1 = in_r AND rail present
XINV out n1 vdd vss sg13g2_inv_1
* estimated wire loads
cw_n1 n1 vss 2f
cw_nx nx vss 1f
.ends daub_ls
