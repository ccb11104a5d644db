* stack_tb: the one-bit-miss compare stack of a tcam_cell and the trim replica's weak stack, current against the
* match line's voltage, for the trim analysis (doc/trim_analysis.md).
* Cell stack: two nfets W 0.42 L 0.15 in series, gates at the supply (the SL gate from VDDP, the data gate from
* VDDA); replica stack: two nfets W 0.42 L 1.06 in series, gates at VDDP (word_rep's XW0/XW1). The drain is
* swept 0 to 1.2 V; the figures are each stack's current at 0.3 to 1.0 V (uA) and the ratio k at each level.
* Junctions as in tcam_cell and word_rep.
VG G 0 {vdd}
VD D 0 0
VAC D DC 0
VAR D DR 0
XC0 DC G CX 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
XC1 CX G 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
XW0 DR G CW 0 sky130_fd_pr__nfet_01v8 l=1.06 w=0.42 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
XW1 CW G 0 0 sky130_fd_pr__nfet_01v8 l=1.06 w=0.42 ad=0.0882 as=0.1218 pd=0.84 ps=1.42
.control
set num_threads=1
dc VD 0 1.2 0.01
let ic = i(VAC)*1e6
let ir = i(VAR)*1e6
meas dc icell_300 find ic when v(d)=0.3
meas dc irep_300 find ir when v(d)=0.3
meas dc icell_500 find ic when v(d)=0.5
meas dc irep_500 find ir when v(d)=0.5
meas dc icell_600 find ic when v(d)=0.6
meas dc irep_600 find ir when v(d)=0.6
meas dc icell_700 find ic when v(d)=0.7
meas dc irep_700 find ir when v(d)=0.7
meas dc icell_800 find ic when v(d)=0.8
meas dc irep_800 find ir when v(d)=0.8
meas dc icell_900 find ic when v(d)=0.9
meas dc irep_900 find ir when v(d)=0.9
meas dc icell_1000 find ic when v(d)=1.0
meas dc irep_1000 find ir when v(d)=1.0
.endc
.end
