* Host around the Jerit macro, shared by the macro and wake benches: supply pins through 1 ohm and
* 0.5 nH with 100 pF at the pin, the host's kit buffers on every input (driven by the PWL sources of the
* bench's stimulus file, nodes H_<pin>), a kit clock buffer and a kit buffer input on every output. The bench adds
* IREF and its stimulus; bench/corner_run.py adds the TRIM sources of the die's frozen code.
* --- supplies: ideal sources, 1 ohm and 0.5 nH of package, 100 pF at each pin
* VDDA (array and sequencer) rises from 0 V over 2.5 ns in half a cosine, while the starting states' current pulses
* act: with VDDA at 0 no latch on it is bistable, so the operating point is unique, the pulses push each cell's and
* flip-flop's nodes apart, and the rising rail regenerates that state (found at full supply, the same pulses left
* cells on the wrong side at ff, 1.98 V, 105 C). The ramp is slow against the pin's 0.5 nH and 100 pF (about
* 700 MHz), which have rung down by the first clock edge at 3.6 ns.
VSUP VDDA_S 0 pwl(0n {0.00000*vdd} 0.3125n {0.03806*vdd} 0.625n {0.14645*vdd} 0.9375n {0.30866*vdd} 1.25n {0.50000*vdd} 1.562n {0.69134*vdd} 1.875n {0.85355*vdd} 2.188n {0.96194*vdd} 2.5n {1.00000*vdd})
RVDDA VDDA_S VDDA_A 1
LVDDA VDDA_A VDDA_P 0.5n
VSUPP VDDPER_S 0 {vdd}
VPER VDDPER_S VDDPER_M 0
RPER VDDPER_M VDDPER_A 1
LPER VDDPER_A VDDPER_P 0.5n
RVSS VSS_P VSS_A 1
LVSS VSS_A 0 0.5n
CPVDDA VDDA_P VSS_P 100p
CPPER VDDPER_P VSS_P 100p
* the host's own supply for its buffers
VHOST HVDD 0 {vdd}
* power into VDDPER and into VDDA, as voltages for the energy integrals (measurement probes, not circuit)
BPPER PPER 0 v=v(VDDPER_S)*i(VPER)
BPVDD PVDDA 0 v=-v(VDDA_S)*i(VSUP)
* --- TRIM through kit buffers like every host input; their sources (H_TRIM0..3) come with the die's frozen code
*     from bench/corner_run.py (bench/stimulus.py: trim_sources)
XBT0 H_TRIM0 0 0 HVDD HVDD TRIM0 sky130_fd_sc_hd__buf_1
XBT1 H_TRIM1 0 0 HVDD HVDD TRIM1 sky130_fd_sc_hd__buf_1
XBT2 H_TRIM2 0 0 HVDD HVDD TRIM2 sky130_fd_sc_hd__buf_1
XBT3 H_TRIM3 0 0 HVDD HVDD TRIM3 sky130_fd_sc_hd__buf_1
* --- host inputs through kit buffers
XBCLK H_CLK 0 0 HVDD HVDD CLK sky130_fd_sc_hd__clkbuf_4
XB_RST_N H_RST_N 0 0 HVDD HVDD RST_N sky130_fd_sc_hd__buf_1
XB_PD H_PD 0 0 HVDD HVDD PD sky130_fd_sc_hd__buf_1
XB_WE H_WE 0 0 HVDD HVDD WE sky130_fd_sc_hd__buf_1
XB_SEARCH H_SEARCH 0 0 HVDD HVDD SEARCH sky130_fd_sc_hd__buf_1
XB_ADDR0 H_ADDR0 0 0 HVDD HVDD ADDR0 sky130_fd_sc_hd__buf_1
XB_ADDR1 H_ADDR1 0 0 HVDD HVDD ADDR1 sky130_fd_sc_hd__buf_1
XB_ADDR2 H_ADDR2 0 0 HVDD HVDD ADDR2 sky130_fd_sc_hd__buf_1
XB_ADDR3 H_ADDR3 0 0 HVDD HVDD ADDR3 sky130_fd_sc_hd__buf_1
XB_DIN0 H_DIN0 0 0 HVDD HVDD DIN0 sky130_fd_sc_hd__buf_1
XB_DIN1 H_DIN1 0 0 HVDD HVDD DIN1 sky130_fd_sc_hd__buf_1
XB_DIN2 H_DIN2 0 0 HVDD HVDD DIN2 sky130_fd_sc_hd__buf_1
XB_DIN3 H_DIN3 0 0 HVDD HVDD DIN3 sky130_fd_sc_hd__buf_1
XB_DIN4 H_DIN4 0 0 HVDD HVDD DIN4 sky130_fd_sc_hd__buf_1
XB_DIN5 H_DIN5 0 0 HVDD HVDD DIN5 sky130_fd_sc_hd__buf_1
XB_DIN6 H_DIN6 0 0 HVDD HVDD DIN6 sky130_fd_sc_hd__buf_1
XB_DIN7 H_DIN7 0 0 HVDD HVDD DIN7 sky130_fd_sc_hd__buf_1
XB_DIN8 H_DIN8 0 0 HVDD HVDD DIN8 sky130_fd_sc_hd__buf_1
XB_DIN9 H_DIN9 0 0 HVDD HVDD DIN9 sky130_fd_sc_hd__buf_1
XB_DIN10 H_DIN10 0 0 HVDD HVDD DIN10 sky130_fd_sc_hd__buf_1
XB_DIN11 H_DIN11 0 0 HVDD HVDD DIN11 sky130_fd_sc_hd__buf_1
XB_DIN12 H_DIN12 0 0 HVDD HVDD DIN12 sky130_fd_sc_hd__buf_1
XB_DIN13 H_DIN13 0 0 HVDD HVDD DIN13 sky130_fd_sc_hd__buf_1
XB_DIN14 H_DIN14 0 0 HVDD HVDD DIN14 sky130_fd_sc_hd__buf_1
XB_DIN15 H_DIN15 0 0 HVDD HVDD DIN15 sky130_fd_sc_hd__buf_1
XB_MASK0 H_MASK0 0 0 HVDD HVDD MASK0 sky130_fd_sc_hd__buf_1
XB_MASK1 H_MASK1 0 0 HVDD HVDD MASK1 sky130_fd_sc_hd__buf_1
XB_MASK2 H_MASK2 0 0 HVDD HVDD MASK2 sky130_fd_sc_hd__buf_1
XB_MASK3 H_MASK3 0 0 HVDD HVDD MASK3 sky130_fd_sc_hd__buf_1
XB_MASK4 H_MASK4 0 0 HVDD HVDD MASK4 sky130_fd_sc_hd__buf_1
XB_MASK5 H_MASK5 0 0 HVDD HVDD MASK5 sky130_fd_sc_hd__buf_1
XB_MASK6 H_MASK6 0 0 HVDD HVDD MASK6 sky130_fd_sc_hd__buf_1
XB_MASK7 H_MASK7 0 0 HVDD HVDD MASK7 sky130_fd_sc_hd__buf_1
XB_MASK8 H_MASK8 0 0 HVDD HVDD MASK8 sky130_fd_sc_hd__buf_1
XB_MASK9 H_MASK9 0 0 HVDD HVDD MASK9 sky130_fd_sc_hd__buf_1
XB_MASK10 H_MASK10 0 0 HVDD HVDD MASK10 sky130_fd_sc_hd__buf_1
XB_MASK11 H_MASK11 0 0 HVDD HVDD MASK11 sky130_fd_sc_hd__buf_1
XB_MASK12 H_MASK12 0 0 HVDD HVDD MASK12 sky130_fd_sc_hd__buf_1
XB_MASK13 H_MASK13 0 0 HVDD HVDD MASK13 sky130_fd_sc_hd__buf_1
XB_MASK14 H_MASK14 0 0 HVDD HVDD MASK14 sky130_fd_sc_hd__buf_1
XB_MASK15 H_MASK15 0 0 HVDD HVDD MASK15 sky130_fd_sc_hd__buf_1
XB_KEY0 H_KEY0 0 0 HVDD HVDD KEY0 sky130_fd_sc_hd__buf_1
XB_KEY1 H_KEY1 0 0 HVDD HVDD KEY1 sky130_fd_sc_hd__buf_1
XB_KEY2 H_KEY2 0 0 HVDD HVDD KEY2 sky130_fd_sc_hd__buf_1
XB_KEY3 H_KEY3 0 0 HVDD HVDD KEY3 sky130_fd_sc_hd__buf_1
XB_KEY4 H_KEY4 0 0 HVDD HVDD KEY4 sky130_fd_sc_hd__buf_1
XB_KEY5 H_KEY5 0 0 HVDD HVDD KEY5 sky130_fd_sc_hd__buf_1
XB_KEY6 H_KEY6 0 0 HVDD HVDD KEY6 sky130_fd_sc_hd__buf_1
XB_KEY7 H_KEY7 0 0 HVDD HVDD KEY7 sky130_fd_sc_hd__buf_1
XB_KEY8 H_KEY8 0 0 HVDD HVDD KEY8 sky130_fd_sc_hd__buf_1
XB_KEY9 H_KEY9 0 0 HVDD HVDD KEY9 sky130_fd_sc_hd__buf_1
XB_KEY10 H_KEY10 0 0 HVDD HVDD KEY10 sky130_fd_sc_hd__buf_1
XB_KEY11 H_KEY11 0 0 HVDD HVDD KEY11 sky130_fd_sc_hd__buf_1
XB_KEY12 H_KEY12 0 0 HVDD HVDD KEY12 sky130_fd_sc_hd__buf_1
XB_KEY13 H_KEY13 0 0 HVDD HVDD KEY13 sky130_fd_sc_hd__buf_1
XB_KEY14 H_KEY14 0 0 HVDD HVDD KEY14 sky130_fd_sc_hd__buf_1
XB_KEY15 H_KEY15 0 0 HVDD HVDD KEY15 sky130_fd_sc_hd__buf_1
* --- outputs each load a kit buffer input
XL_MATCH0 MATCH0 0 0 HVDD HVDD O_MATCH0 sky130_fd_sc_hd__buf_1
XL_MATCH1 MATCH1 0 0 HVDD HVDD O_MATCH1 sky130_fd_sc_hd__buf_1
XL_MATCH2 MATCH2 0 0 HVDD HVDD O_MATCH2 sky130_fd_sc_hd__buf_1
XL_MATCH3 MATCH3 0 0 HVDD HVDD O_MATCH3 sky130_fd_sc_hd__buf_1
XL_MATCH4 MATCH4 0 0 HVDD HVDD O_MATCH4 sky130_fd_sc_hd__buf_1
XL_MATCH5 MATCH5 0 0 HVDD HVDD O_MATCH5 sky130_fd_sc_hd__buf_1
XL_MATCH6 MATCH6 0 0 HVDD HVDD O_MATCH6 sky130_fd_sc_hd__buf_1
XL_MATCH7 MATCH7 0 0 HVDD HVDD O_MATCH7 sky130_fd_sc_hd__buf_1
XL_MATCH8 MATCH8 0 0 HVDD HVDD O_MATCH8 sky130_fd_sc_hd__buf_1
XL_MATCH9 MATCH9 0 0 HVDD HVDD O_MATCH9 sky130_fd_sc_hd__buf_1
XL_MATCH10 MATCH10 0 0 HVDD HVDD O_MATCH10 sky130_fd_sc_hd__buf_1
XL_MATCH11 MATCH11 0 0 HVDD HVDD O_MATCH11 sky130_fd_sc_hd__buf_1
XL_MATCH12 MATCH12 0 0 HVDD HVDD O_MATCH12 sky130_fd_sc_hd__buf_1
XL_MATCH13 MATCH13 0 0 HVDD HVDD O_MATCH13 sky130_fd_sc_hd__buf_1
XL_MATCH14 MATCH14 0 0 HVDD HVDD O_MATCH14 sky130_fd_sc_hd__buf_1
XL_MATCH15 MATCH15 0 0 HVDD HVDD O_MATCH15 sky130_fd_sc_hd__buf_1
XL_REP_MATCH REP_MATCH 0 0 HVDD HVDD O_REP_MATCH sky130_fd_sc_hd__buf_1
XL_VALID VALID 0 0 HVDD HVDD O_VALID sky130_fd_sc_hd__buf_1
XL_READY READY 0 0 HVDD HVDD O_READY sky130_fd_sc_hd__buf_1
XL_ERR ERR 0 0 HVDD HVDD O_ERR sky130_fd_sc_hd__buf_1
* --- the macro
XJ VDDA_P VDDPER_P VSS_P CLK RST_N PD WE SEARCH ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 MASK0 MASK1 MASK2 MASK3 MASK4 MASK5 MASK6 MASK7 MASK8 MASK9 MASK10 MASK11 MASK12 MASK13 MASK14 MASK15 KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 TRIM0 TRIM1 TRIM2 TRIM3 IREF MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 REP_MATCH VALID READY ERR jerit
