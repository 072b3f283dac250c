# Test control logic bench and flow

## 1. Logic bench

The test control is checked in Icarus 13 by a self-checking SystemVerilog bench (benches/logic/test_control_tb.sv) around rtl/test_control.sv. Its expectation is written from the truth table in section "Test control" of the Maplead architecture, one column group at a time, with 1 meaning a switch is on. The runner `python3 -m maplead.logic_bench` compiles and runs the bench in the run folder, and is the command of bench logic.

The bench applies every one of the 32 input vectors and compares each of the 14 outputs (seven controls and their complements) with the table, 448 checks in all. The reset test then holds RST_N at 0 and sets FR, TEST, ATB_SEL[1] and ATB_SEL[0] each to 0, 1 and x, which gives 81 vectors and 1134 output checks. An output under reset is counted in reset_unknowns when it is x or z, and also when it is known but differs from the reset row.

The bench ends with one summary line of counts. The runner fails when Icarus fails, when the summary line is missing, repeated or garbled, when the vector or check counts differ from those above, or when the counts disagree with the detail lines of the log.

The figures of `signoff sim signoff/maplead.toml logic --out build/sim/logic` are listed below.

| figure | value | checks | limit |
| --- | --- | --- | --- |
| logic.failures | 0 | 448 | at most 0 |
| logic.reset_unknowns | 0 | 1134 | at most 0 |

## 2. Flow settings

The kit's stock OpenROAD-flow-scripts run on test_control for platform sky130hd, from flow/test_control/config.mk and constraint.sdc. The runner `python3 -m maplead.flow_bench` calls `make -f $FLOW_HOME/Makefile` with its work folder in the run folder, never in the repository, and removes any earlier results there first. It uses $NUM_CORES threads if set, otherwise every core that the process may use (as nproc gives in CI).

The settings that differ from the platform defaults are given in the following table.

| setting | value |
| --- | --- |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns |
| DIE_AREA, CORE_AREA | 80 um by 80 um, core 60 um by 60 um |
| virtual clock tester | 20 ns period |
| input and output delays | 4 ns (20% of the period), early and late |
| input drive | sky130_fd_sc_hd__buf_2 |
| output load | 0.1 pF |
| timing derate | 0.95 early, 1.05 late |

The slow Liberty lies below the part's 1.62 V and above its 70 C. The kit has no fast Liberty above 1.95 V, so the fast corner is 30 mV short of the 1.98 V maximum. The die is far larger than the cells need. A core sized by utilisation (CORE_UTILIZATION of 30%) is too narrow for the platform's met4 straps, which start 13.6 um in and repeat every 27 um, and the power grid step stops with PDN-0185.

The period stands for a tester that applies vectors at up to 50 MHz. The decoder must settle within one vector, with 4 ns at each end for the tester's skew and the pad, which leaves 12 ns for the block. The controls change at most once per test step and the switches they drive settle in microseconds, so the period bounds the decoder's delay rather than a rate that the part needs. The output load covers the largest gate load of the switches with its wire. EL_B drives two 12 um by 0.35 um lvt PMOS gates, about 80 fF.

## 3. Clockless design

test_control has no clock and no register. The virtual clock has no source pin, so the clock-tree step warns that it found no clock nets (CTS-0083, CTS-0082) and goes on. Its timing repair then works on the port paths at both corners and found no setup or hold violation. No flow setting was needed for this, so SKIP_CTS_REPAIR_TIMING keeps its default of 0 and the repair after the clock-tree step still runs. The later steps warn that the virtual clock cannot be propagated (STA-0450), which is expected for a clock without a source.

## 4. Flow figures

After the flow, flow/test_control/report.tcl runs through the flow's own `make run` target on 6_final.odb. It loads both Liberty corners with the flow's own reader, the project constraint with its derate, and the flow's extracted 6_final.spef. It reports the worst setup and hold slack at each corner, the max slew, max capacitance and max fanout violations over both corners, and the antenna violations. The routing DRC count is read from the detailed router's metrics (detailedroute__route__drc_errors). Each slack figure is the worse of setup and hold at its corner. A missing corner, check, rule or metric fails the bench, and no figure defaults to zero.

The figures of `signoff sim signoff/maplead.toml flow --out build/sim/flow` are listed below.

| figure | value | parts |
| --- | --- | --- |
| flow.violations | 0 | routing DRC 0, max slew 0, max capacitance 0, max fanout 0, antenna 0 |
| flow.slack_slow_ns | 8.9863 ns | setup 10.1683 ns, hold 8.9863 ns |
| flow.slack_fast_ns | 8.3498 ns | setup 11.2923 ns, hold 8.3498 ns |

The routed block holds 8 logic cells, 19 port buffers that the flow inserts, 46 tap cells and fill, 234 um2 of cells in all. The detailed router cleared its 2 violations of the first iteration in the second. The flow took 57.8 s of wall time on 2 cores in the last signoff sim (49 s to 58 s over four runs on 2 cores) and 60.0 s on 1 core. The flow's own step timings add up to about 25 s of that.

## 5. Logic fault

The planted logic fault (tests/faults/atb_vcm_reset_gate.patch) removes the reset gate from the VCM test-bus enable, so ATB_VCM is decoded from ATB_SEL alone. On a patched copy the runner prints failures = 8 and reset_unknowns = 72 (54 outputs at x and 18 at the wrong level), and the fault entry expects row logic_reset to fail.
