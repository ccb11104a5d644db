* out_iso_tb: output isolation on VDDA
* Inputs from 2 kohm (gated-rail gates), ISO from 500 ohm (sequencer kit cell), 80 ps edges.
* Outputs load 12 fF each (kit buffer input ~2 fF + pin wiring 10 fF).
*  0-2 ns   ISO=1, inputs 0
*  2-12 ns  ISO=1, inputs ramp slowly 0 -> VDDA (a ramping VDDP)
*  12.5 ns  ISO falls (inputs high): outputs rise
*  15 ns    inputs fall; 17 ns inputs rise; 19 ns ISO rises: outputs fall
*  21 ns    inputs fall to 0; 25-30 ns power-down leakage (ISO=1, inputs 0)
* Then DC sweeps of all inputs from 0 to VDDA: with ISO=1 the static supply current must stay at
* leakage for every input level; with ISO=0 (reference) the NAND stages conduct at mid-level, which
* shows that the sweep sees such a current.
.include ../../netlist/out_iso.sp
.param tr=80p
VDDA vdda 0 {vdd}
VSS vss 0 0
Viso iso_s 0 DC {vdd} PWL(0 {vdd} 12.5n {vdd} {12.5n+tr} 0 19n 0 {19n+tr} {vdd})
Riso iso_s iso 500
Vin in_s 0 DC 0 PWL(0 0 2n 0 12n {vdd} 15n {vdd} {15n+tr} 0 17n 0 {17n+tr} {vdd} 21n {vdd} {21n+tr} 0)
Rmi0 in_s mi0 2k
Rmi1 in_s mi1 2k
Rmi2 in_s mi2 2k
Rmi3 in_s mi3 2k
Rmi4 in_s mi4 2k
Rmi5 in_s mi5 2k
Rmi6 in_s mi6 2k
Rmi7 in_s mi7 2k
Rmi8 in_s mi8 2k
Rmi9 in_s mi9 2k
Rmi10 in_s mi10 2k
Rmi11 in_s mi11 2k
Rmi12 in_s mi12 2k
Rmi13 in_s mi13 2k
Rmi14 in_s mi14 2k
Rmi15 in_s mi15 2k
Rrmi in_s rmi 2k
Rvalid_i in_s valid_i 2k
Rready_i in_s ready_i 2k
XDUT iso mi0 mi1 mi2 mi3 mi4 mi5 mi6 mi7 mi8 mi9 mi10 mi11 mi12 mi13 mi14 mi15 rmi valid_i ready_i
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12
+ match13 match14 match15 rep_match valid ready vdda vss out_iso
Cmatch0 match0 0 12f
Cmatch1 match1 0 12f
Cmatch2 match2 0 12f
Cmatch3 match3 0 12f
Cmatch4 match4 0 12f
Cmatch5 match5 0 12f
Cmatch6 match6 0 12f
Cmatch7 match7 0 12f
Cmatch8 match8 0 12f
Cmatch9 match9 0 12f
Cmatch10 match10 0 12f
Cmatch11 match11 0 12f
Cmatch12 match12 0 12f
Cmatch13 match13 0 12f
Cmatch14 match14 0 12f
Cmatch15 match15 0 12f
Crep_match rep_match 0 12f
Cvalid valid 0 12f
Cready ready 0 12f
.tran 5p 30n
.save v(iso) v(mi0) v(match0) v(ready) v(vdda) i(vdda)
.control
set num_threads=1
run
let vh = v(vdda)[0]/2
meas tran out_iso_max max v(match0) from=0 to=12.5n
meas tran t_iso_r trig v(iso) val=$&vh fall=1 targ v(match0) val=$&vh rise=1
meas tran t_in_f trig v(mi0) val=$&vh fall=1 targ v(match0) val=$&vh fall=1
meas tran t_in_r trig v(mi0) val=$&vh rise=2 targ v(match0) val=$&vh rise=2
meas tran t_iso_f trig v(iso) val=$&vh rise=1 targ v(match0) val=$&vh fall=2
meas tran i_leak avg i(vdda) from=25n to=30n
* I(VDDA) is negative when the source delivers current
let iso_out_max_mv = out_iso_max*1000
let iso_release_ps = t_iso_r*1e12
let in_to_out_fall_ps = t_in_f*1e12
let in_to_out_rise_ps = t_in_r*1e12
let iso_assert_ps = t_iso_f*1e12
let leak_pd_na = -i_leak*1e9
print iso_out_max_mv
print iso_release_ps
print in_to_out_fall_ps
print in_to_out_rise_ps
print iso_assert_ps
print leak_pd_na
let vtop = 2*vh
set vt = $&vtop
dc vin 0 $vt 0.01
* I(VDDA) is negative when the source delivers current
let iso_mid_current_na = -vecmin(i(vdda))*1e9
print iso_mid_current_na
alter viso dc = 0
dc vin 0 $vt 0.01
let ref_noiso_mid_current_ua = -vecmin(i(vdda))*1e6
print ref_noiso_mid_current_ua
quit
.endc
.end
