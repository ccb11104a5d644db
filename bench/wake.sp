* Jerit wake bench: the whole macro on transistors starts awake with the data of tests/cases/wake_case.txt (the
* sequencer's flip-flops, the input registers and the array's cells set by 20 uA current pulses that end at
* 200 ps) and PD already high, and powers down through its sequencer: the first CLK edge (1 ns) accepts PD; CLK
* stops low after that edge's high phase; IREF goes off and every other host input goes to 1 (RST_N, PD, the
* request inputs and all four TRIM lines), so no further edge opens the header or raises the clamp.
* The leakage window (20.5 to 25.5 ns, ending 0.5 ns before t0) averages both supply currents and the current
* into every input pin (a 0 V source between each host buffer and its pin, and on IREF), with VDDP.
* At t0 = 26 ns the host restores CLK, IREF (20 uA, 1 Mohm and 1 pF) and TRIM code 8, lowers PD, and requests a
* search every two cycles, one on the first edge with READY high (the sequencer's fixed wake count) and one more;
* the requests before READY are refused. Every stored bit is read at the end (64.9 ns).
* Host (generated into build/bench/wake_stim.sp from bench/host.sp by bench/stimulus.py): kit buffers driven by
* PWL sources with 80 ps edges that change 200 ps after each sampling edge; the clock through a kit clock buffer;
* each output loads a kit buffer input; supply pins through 1 ohm and 0.5 nH with 100 pF at the pin.
* Figures (bench/wake_post.py): leak_ua (VDDA + VDDPER + input pins), inpin_ua (the input pins' share), vddp_mv
* (VDDP in the window), wake_ns (t0 to the first VALID whose 16 flags are right), errors (wrong stored bits, wrong
* flags of an accepted search, an accepted search with no VALID, a request not refused before READY or refused
* after it). Maximum step 40 ps: the step was not measured against 10 ps for this bench.
.include ../netlist/jerit.sp
.include ../build/bench/wake_stim.sp
.param vdd=1.8
* 1 Tohm from every node to ground: without it the operating point at ss_cold and sf_cold failed every gmin and
* source step (the periphery is powered at t = 0 while the sequencer's rail starts at 0). It adds at most the
* sum of the node voltages over 1 Tohm to the supplies, under 0.1 uA for the whole macro.
.option rshunt=1e12
.tran 40p {tstop}
.control
set num_threads=1
save v(CLK) v(VALID) v(READY) v(ERR) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.VDDP) v(xj.VREF) v(xj.VBP) v(xj.DIS) i(VSUP) i(VPER)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(CLK) v(VALID) v(READY) v(ERR) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xj.VDDP) v(xj.VREF) v(xj.VBP) v(xj.DIS) i(VSUP) i(VPER)
* quit: in batch mode ngspice would otherwise run the .tran card a second time after this block
quit
.endc
.end
