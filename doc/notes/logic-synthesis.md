# Test control synthesis notes

## 1. Netlist

The test control is synthesised by Yosys to sky130_fd_sc_hd and converted to a SPICE subcircuit of kit cells. The regenerate command, from the project root, is given below.

```
TMPDIR=/tmp yosys -q -c scripts/synth_test_control.tcl && python3 scripts/netlist_to_spice.py build/logic/test_control.v circuits/test_control.sp
```

The result has 14 cells, all of drive strength 2. The cells are listed in the following table.

| cell | count | outputs |
| --- | --- | --- |
| and2_2, nand2_2 | 1 each | CM, CM_B |
| buf_2 | 6 | EL, EL_B, INJ, INJ_B, INJCM, INJCM_B |
| and2b_2, nand2b_2 | 1 each | RESTORE_B, RESTORE |
| and3b_2, nand3b_2 | 2 each | ATB_OUT, ATB_OUT_B, ATB_VCM, ATB_VCM_B |

Each output comes from its own cell. The electrode and injection controls are one signal and its complement (EL = CM_B = INJ_B = INJCM), so six of them are buffered copies of CM and CM_B. A subcircuit cannot join two ports without an element between them.

## 2. Verification

The subcircuit was simulated in ngspice on the kit's transistor netlists and models at tt, 1.8 V, through all 32 input combinations with 100 fF on every output. All 448 output levels (14 outputs, 32 combinations) matched the truth table and settled within 0.01% of the rail. The same run at ss 1.62 V and ff 1.98 V also matched. Under reset with every other input at x, the RTL and the gate netlist both give known outputs in Icarus.

## 3. Failures met

**Port order.** With read_slang, the written netlist listed TEST ahead of RST_N, and the converter takes its port order from the netlist header, so the subcircuit ports came out in the wrong order. The Yosys front end (read_verilog -sv) keeps the source order and is used instead. A test checks the port line against the fixed one.

**Power-management cell.** ABC first mapped RESTORE_B to sky130_fd_sc_hd__lpflow_isobufsrc_1, an isolation cell, and used drive 0 and 1 cells on outputs that drive wide switch gates. The lpflow cells and drive strengths 0 and 1 are now excluded from the mapping.

**Buffers on internal wires.** insbuf run straight after ABC also buffered the internal aliases of the RTL (test_on and the ATB enables), which gave 20 buffers. An opt_clean -purge ahead of insbuf leaves only the port aliases, and the count fell to 6.
