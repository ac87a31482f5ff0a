<!-- Written by `python3 -m emrix report paths --corner tt` at commit 4d81cce. Run the command again rather than editing this file. -->
# Timed paths at tt

This report compares OpenSTA's arrivals along chains of written cells with RC wires against ngspice on the same chains at transistor level. OpenSTA times each chain with ccs_ceff, which drives the wires with the CCS output_current vectors, and with dmp_ceff_elmore, which uses the NLDM tables alone. The gate holds every ccs_ceff arrival within 10% of ngspice.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --corner tt
python3 -m emrix paths --corner tt
python3 -m emrix report paths --corner tt
```

| Item | Value |
|---|---|
| Commit | `22eedb2` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` (emrix_sky130_fd_sc_hd__tt_025C_1v80) |
| Chains | heavy, light |
| Core-seconds | 13 |

| Chain | Stages | Worst ccs_ceff error (%) | Worst dmp_ceff_elmore error (%) | Gate |
|---|---|---|---|---|
| heavy | 6 | +4.13 | +2.95 | pass |
| light | 6 | -2.99 | -4.26 | pass |

## Chain heavy

The chain `chains/heavy.toml` holds every cell kind in a row, each net's total capacitance at 75% of the driver's written max_capacitance. Its input port is driven with a transition of 0.3 ns and its output port carries 5 fF. Each net is a ladder of 3 sections.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pin and, on ebufn_2 Z, the driver pin's own capacitance.

| Net | Driver | Receiver | Wire R (ohm) | Wire C (fF) | Total C (fF) |
|---|---|---|---|---|---|
| `n1` | s1:Y | s2:C_N | 775.6 | 1034 | 1036 |
| `n2` | s2:Y | s3:B1 | 80.88 | 107.8 | 109.9 |
| `n3` | s3:Y | s4:S | 27.88 | 37.17 | 41.21 |
| `n4` | s4:Y | s5:A | 35.04 | 46.72 | 51.51 |
| `n5` | s5:COUT | s6:A | 163.8 | 218.4 | 219.7 |
| `out` | s6:Z | out | 64.5 | 86 | 94.08 |

Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are against ngspice in percent.

| Launch | Stage | Cell | Arc | Output edge | ngspice | ccs_ceff | Error | dmp_ceff_elmore | Error |
|---|---|---|---|---|---|---|---|---|---|
| rise | s1 | clkinv_8 | A -> Y | fall | 0.5487 | 0.5714 | +4.13 | 0.5581 | +1.71 |
| rise | s2 | nor3b_4 | C_N -> Y | fall | 1.5604 | 1.5747 | +0.91 | 1.5563 | -0.26 |
| rise | s3 | a221oi_1 | B1 -> Y | rise | 2.4777 | 2.4871 | +0.38 | 2.4651 | -0.51 |
| rise | s4 | mux2i_1 | S -> Y | fall | 3.0894 | 3.1440 | +1.77 | 3.1106 | +0.69 |
| rise | s5 | fa_2 | A -> COUT | fall | 3.9158 | 3.9856 | +1.78 | 3.9439 | +0.72 |
| rise | s6 | ebufn_2 | A -> Z | fall | 4.4718 | 4.5412 | +1.55 | 4.4970 | +0.56 |
| fall | s1 | clkinv_8 | A -> Y | rise | 0.5572 | 0.5691 | +2.13 | 0.5736 | +2.95 |
| fall | s2 | nor3b_4 | C_N -> Y | rise | 1.8398 | 1.8301 | -0.53 | 1.8015 | -2.08 |
| fall | s3 | a221oi_1 | B1 -> Y | fall | 2.3912 | 2.3735 | -0.74 | 2.3353 | -2.34 |
| fall | s4 | mux2i_1 | S -> Y | rise | 3.4199 | 3.3978 | -0.64 | 3.3442 | -2.21 |
| fall | s5 | fa_2 | A -> COUT | rise | 4.5373 | 4.5184 | -0.42 | 4.4615 | -1.67 |
| fall | s6 | ebufn_2 | A -> Z | rise | 5.4578 | 5.4405 | -0.32 | 5.3799 | -1.43 |

The largest ccs_ceff error is +4.13% at s1 (clkinv_8) on the rise launch, within the bound of 10%. The largest dmp_ceff_elmore error is +2.95% at s1 (clkinv_8) on the fall launch.

The SDF arc checked is nor3b_4 C_N -> Y of s2 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 1.16148 | 107.5 | 0.613819 | 0.613819 | 0.613819 |
| rise | 1.15026 | 109.5 | 0.852400 | 0.852398 | 0.852398 |

The chain took 7.3 core-seconds of ngspice and OpenSTA.

## Chain light

The chain `chains/light.toml` holds every cell kind in a row, each net a short wire of 5 fF and 25 ohm. Its input port is driven with a transition of 0.1 ns and its output port carries 5 fF. Each net is a ladder of 3 sections.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pin and, on ebufn_2 Z, the driver pin's own capacitance.

| Net | Driver | Receiver | Wire R (ohm) | Wire C (fF) | Total C (fF) |
|---|---|---|---|---|---|
| `n1` | s1:Y | s2:A | 25 | 5 | 13.1 |
| `n2` | s2:Y | s3:A1 | 25 | 5 | 7.023 |
| `n3` | s3:Y | s4:A0 | 25 | 5 | 7.056 |
| `n4` | s4:Y | s5:A | 25 | 5 | 9.787 |
| `n5` | s5:SUM | s6:A | 25 | 5 | 6.33 |
| `out` | s6:Z | out | 25 | 5 | 13.08 |

Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are against ngspice in percent.

| Launch | Stage | Cell | Arc | Output edge | ngspice | ccs_ceff | Error | dmp_ceff_elmore | Error |
|---|---|---|---|---|---|---|---|---|---|
| rise | s1 | clkinv_8 | A -> Y | fall | 0.0421 | 0.0423 | +0.37 | 0.0423 | +0.42 |
| rise | s2 | nor3b_4 | A -> Y | rise | 0.1710 | 0.1723 | +0.78 | 0.1714 | +0.24 |
| rise | s3 | a221oi_1 | A1 -> Y | fall | 0.2814 | 0.2746 | -2.43 | 0.2725 | -3.18 |
| rise | s4 | mux2i_1 | A0 -> Y | rise | 0.5052 | 0.4901 | -2.99 | 0.4849 | -4.01 |
| rise | s5 | fa_2 | A -> SUM | rise | 0.7118 | 0.6909 | -2.94 | 0.6815 | -4.26 |
| rise | s6 | ebufn_2 | A -> Z | rise | 0.8704 | 0.8490 | -2.46 | 0.8382 | -3.70 |
| fall | s1 | clkinv_8 | A -> Y | rise | 0.0531 | 0.0518 | -2.43 | 0.0518 | -2.52 |
| fall | s2 | nor3b_4 | A -> Y | fall | 0.0816 | 0.0802 | -1.72 | 0.0792 | -2.98 |
| fall | s3 | a221oi_1 | A1 -> Y | rise | 0.3109 | 0.3106 | -0.10 | 0.3084 | -0.81 |
| fall | s4 | mux2i_1 | A0 -> Y | fall | 0.4613 | 0.4746 | +2.90 | 0.4703 | +1.96 |
| fall | s5 | fa_2 | A -> SUM | fall | 0.8313 | 0.8476 | +1.97 | 0.8405 | +1.11 |
| fall | s6 | ebufn_2 | A -> Z | fall | 0.9756 | 0.9926 | +1.74 | 0.9838 | +0.84 |

The largest ccs_ceff error is -2.99% at s4 (mux2i_1) on the rise launch, within the bound of 10%. The largest dmp_ceff_elmore error is -4.26% at s5 (fa_2) on the rise launch.

The SDF arc checked is nor3b_4 A -> Y of s2 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 0.028799 | 7.01 | 0.027130 | 0.027130 | 0.027130 |
| rise | 0.027517 | 7.007 | 0.128829 | 0.128829 | 0.128829 |

The chain took 5.7 core-seconds of ngspice and OpenSTA.
