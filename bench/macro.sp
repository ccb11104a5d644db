* Jerit macro bench: the whole macro on transistors starts awake (the sequencer's flip-flops, the input registers
* and the array's cells set by 20 uA current pulses that end at 200 ps), writes words 0 and 1 through its decoder
* and write drivers, each from the complement of its data, and runs the requests of tests/cases/macro_case.txt:
* eight searches and a request refused in a search's second cycle.
* Host: kit buffers (sky130_fd_sc_hd__buf_1) driven by PWL sources with 80 ps edges that change 200 ps after each
* sampling edge; the clock through a kit clock buffer (clkbuf_4); each output loads a kit buffer input. Supply pins
* through 1 ohm and 0.5 nH with 100 pF at the pin; IREF sunk by a 20 uA source with 1 Mohm and 1 pF. TRIM is the
* mid-scale code 8: the frozen code of the production trim per process is not carried here yet.
* Figures (bench/macro_post.py reads macro.dat): errors (wrong flags and wrong stored bits), search_ns (worst
* search-line edge to valid flag), energy_pj (mean VDDPER energy of the eight searches), energy_total_pj (the
* same with VDDA), vref_kick_mv (largest VREF excursion while the latches fire).
.include ../netlist/jerit.sp
.include ../build/bench/macro_stim.sp
.include host.sp
.param vdd=1.8
* 1 Tohm from every node to ground: without it the operating point at ss_cold and sf_cold failed every gmin and
* source step (the periphery is powered at t = 0 while the sequencer's rail starts at 0). It adds at most the
* sum of the node voltages over 1 Tohm to the supplies, under 0.1 uA for the whole macro.
.option rshunt=1e12
* --- reference current: the host sinks 20 uA, through 1 Mohm and 1 pF
IREF IREF 0 20u
RIREF IREF 0 1meg
CIREF IREF 0 1p
.tran 20p {tstop}
* the waveform that bench/macro_post.py reads (the stimulus file saves the stored bits its measures read)
.save v(CLK) v(VALID) v(READY) v(ERR) v(REP_MATCH) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.SL0) v(xj.SL1) v(xj.SL2) v(xj.SL3) v(xj.SL4) v(xj.SL5) v(xj.SL6) v(xj.SL7) v(xj.SL8) v(xj.SL9) v(xj.SL10) v(xj.SL11) v(xj.SL12) v(xj.SL13) v(xj.SL14) v(xj.SL15) v(xj.SLB0) v(xj.SLB1) v(xj.SLB2) v(xj.SLB3) v(xj.SLB4) v(xj.SLB5) v(xj.SLB6) v(xj.SLB7) v(xj.SLB8) v(xj.SLB9) v(xj.SLB10) v(xj.SLB11) v(xj.SLB12) v(xj.SLB13) v(xj.SLB14) v(xj.SLB15) v(xj.VREF) v(xj.SAE) v(PPER) v(PVDDA)
.control
set num_threads=1
run


set wr_singlescale
set wr_vecnames
wrdata macro.dat v(CLK) v(VALID) v(READY) v(ERR) v(REP_MATCH) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.SL0) v(xj.SL1) v(xj.SL2) v(xj.SL3) v(xj.SL4) v(xj.SL5) v(xj.SL6) v(xj.SL7) v(xj.SL8) v(xj.SL9) v(xj.SL10) v(xj.SL11) v(xj.SL12) v(xj.SL13) v(xj.SL14) v(xj.SL15) v(xj.SLB0) v(xj.SLB1) v(xj.SLB2) v(xj.SLB3) v(xj.SLB4) v(xj.SLB5) v(xj.SLB6) v(xj.SLB7) v(xj.SLB8) v(xj.SLB9) v(xj.SLB10) v(xj.SLB11) v(xj.SLB12) v(xj.SLB13) v(xj.SLB14) v(xj.SLB15) v(xj.VREF) v(xj.SAE) v(PPER) v(PVDDA)
* end here: in batch mode ngspice would otherwise run the .tran card once more after the control block
quit
.endc
.end
