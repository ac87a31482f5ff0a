<!-- Written by `python3 -m emrix report paths --corner tt` at commit eb6f4b1. Run the command again rather than editing this file. -->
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
| Commit | `eb6f4b1` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` (emrix_sky130_fd_sc_hd__tt_025C_1v80) |
| Chains | fanout, heavy, light, pi_fanout |
| Core-seconds | 54.4 |

| Chain | Stages | Worst ccs_ceff error (%) | Worst dmp_ceff_elmore error (%) | Gate |
|---|---|---|---|---|
| fanout | 6 | +8.22 | +8.22 | pass |
| heavy | 6 | +4.11 | +2.95 | pass |
| light | 6 | -3.68 | -4.40 | pass |
| pi_fanout | 1 | +2.75 | +2.85 | pass |

## Chain fanout

The chain `chains/fanout.toml` holds every cell kind in a row, each output also driving two clkinv_8 inputs and the last one four, on short wires of 1 fF and 5 ohm. Its input port is driven with a transition of 0.04 ns and its output port carries 0 fF. Each net is a ladder of 3 sections. Each added load hangs on the far end of its net.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pins with any added loads and, on ebufn_2 Z, the driver pin's own capacitance.

| Net | Driver | Receiver | Wire R (ohm) | Wire C (fF) | Total C (fF) |
|---|---|---|---|---|---|
| `n1` | s1:Y | s2:C_N and 2 added loads | 5 | 1 | 38.99 |
| `n2` | s2:Y | s3:C1 and 2 added loads | 5 | 1 | 39.02 |
| `n3` | s3:Y | s4:S and 2 added loads | 5 | 1 | 40.99 |
| `n4` | s4:Y | s5:CIN and 2 added loads | 5 | 1 | 40.41 |
| `n5` | s5:COUT | s6:A and 2 added loads | 5 | 1 | 38.29 |
| `out` | s6:Z | out and 4 added loads | 5 | 1 | 76 |

Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are against ngspice in percent.

| Launch | Stage | Cell | Arc | Output edge | ngspice | ccs_ceff | Error | dmp_ceff_elmore | Error |
|---|---|---|---|---|---|---|---|---|---|
| rise | s1 | clkinv_8 | A -> Y | fall | 0.0416 | 0.0434 | +4.33 | 0.0434 | +4.33 |
| rise | s2 | nor3b_4 | C_N -> Y | fall | 0.2016 | 0.1918 | -4.85 | 0.1918 | -4.85 |
| rise | s3 | a221oi_1 | C1 -> Y | rise | 1.0000 | 0.9203 | -7.97 | 0.9203 | -7.97 |
| rise | s4 | mux2i_1 | S -> Y | rise | 1.8314 | 1.7094 | -6.66 | 1.7094 | -6.66 |
| rise | s5 | fa_2 | CIN -> COUT | rise | 2.2858 | 2.1843 | -4.44 | 2.1843 | -4.44 |
| rise | s6 | ebufn_2 | A -> Z | rise | 3.1195 | 2.9512 | -5.40 | 2.9512 | -5.40 |
| fall | s1 | clkinv_8 | A -> Y | rise | 0.0486 | 0.0525 | +8.22 | 0.0525 | +8.22 |
| fall | s2 | nor3b_4 | C_N -> Y | rise | 0.3998 | 0.3996 | -0.04 | 0.3996 | -0.04 |
| fall | s3 | a221oi_1 | C1 -> Y | fall | 0.6532 | 0.6460 | -1.11 | 0.6460 | -1.11 |
| fall | s4 | mux2i_1 | S -> Y | fall | 0.9884 | 0.9544 | -3.45 | 0.9544 | -3.45 |
| fall | s5 | fa_2 | CIN -> COUT | fall | 1.4692 | 1.4147 | -3.71 | 1.4147 | -3.71 |
| fall | s6 | ebufn_2 | A -> Z | fall | 1.7908 | 1.7132 | -4.33 | 1.7132 | -4.33 |

The largest ccs_ceff error is +8.22% at s1 (clkinv_8) on the fall launch, within the bound of 10%. The largest dmp_ceff_elmore error is +8.22% at s1 (clkinv_8) on the fall launch.

The SDF arc checked is nor3b_4 C_N -> Y of s2 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 0.030577 | 30.42 | 0.148288 | 0.148289 | 0.148289 |
| rise | 0.042152 | 43.55 | 0.346859 | 0.346862 | 0.346862 |

OpenSTA reports limit violations, which `signoff/pending` lists under `release4:paths:fanout:limits`. Each gives the pin, its limit and OpenSTA's value in ns: s3/Y 1.500000 1.517636; s3_load1/A 1.500000 1.517636; s3_load2/A 1.500000 1.517636; s4/S 1.500000 1.517636.

The chain took 35.3 core-seconds of ngspice and OpenSTA.

## Chain heavy

The chain `chains/heavy.toml` holds every cell kind in a row, each net's total capacitance at 75% of the driver's written max_capacitance. Its input port is driven with a transition of 0.3 ns and its output port carries 5 fF. Each net is a ladder of 3 sections.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pins with any added loads and, on ebufn_2 Z, the driver pin's own capacitance.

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
| rise | s1 | clkinv_8 | A -> Y | fall | 0.5487 | 0.5713 | +4.11 | 0.5581 | +1.70 |
| rise | s2 | nor3b_4 | C_N -> Y | fall | 1.5604 | 1.5739 | +0.87 | 1.5555 | -0.31 |
| rise | s3 | a221oi_1 | B1 -> Y | rise | 2.4777 | 2.4903 | +0.51 | 2.4683 | -0.38 |
| rise | s4 | mux2i_1 | S -> Y | fall | 3.0894 | 3.1465 | +1.85 | 3.1131 | +0.77 |
| rise | s5 | fa_2 | A -> COUT | fall | 3.9158 | 3.9875 | +1.83 | 3.9458 | +0.77 |
| rise | s6 | ebufn_2 | A -> Z | fall | 4.4718 | 4.5430 | +1.59 | 4.4987 | +0.60 |
| fall | s1 | clkinv_8 | A -> Y | rise | 0.5572 | 0.5691 | +2.13 | 0.5736 | +2.95 |
| fall | s2 | nor3b_4 | C_N -> Y | rise | 1.8398 | 1.8301 | -0.53 | 1.8016 | -2.08 |
| fall | s3 | a221oi_1 | B1 -> Y | fall | 2.3912 | 2.3688 | -0.94 | 2.3308 | -2.53 |
| fall | s4 | mux2i_1 | S -> Y | rise | 3.4199 | 3.3978 | -0.64 | 3.3439 | -2.22 |
| fall | s5 | fa_2 | A -> COUT | rise | 4.5373 | 4.5190 | -0.40 | 4.4618 | -1.66 |
| fall | s6 | ebufn_2 | A -> Z | rise | 5.4578 | 5.4411 | -0.31 | 5.3802 | -1.42 |

The largest ccs_ceff error is +4.11% at s1 (clkinv_8) on the rise launch, within the bound of 10%. The largest dmp_ceff_elmore error is +2.95% at s1 (clkinv_8) on the fall launch.

The SDF arc checked is nor3b_4 C_N -> Y of s2 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 1.16099 | 107.2 | 0.613386 | 0.613386 | 0.613386 |
| rise | 1.15021 | 109.5 | 0.852474 | 0.852471 | 0.852471 |

The chain took 8.1 core-seconds of ngspice and OpenSTA.

## Chain light

The chain `chains/light.toml` holds every cell kind in a row, each net a short wire of 5 fF and 25 ohm. Its input port is driven with a transition of 0.1 ns and its output port carries 5 fF. Each net is a ladder of 3 sections.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pins with any added loads and, on ebufn_2 Z, the driver pin's own capacitance.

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
| rise | s1 | clkinv_8 | A -> Y | fall | 0.0421 | 0.0415 | -1.47 | 0.0416 | -1.26 |
| rise | s2 | nor3b_4 | A -> Y | rise | 0.1710 | 0.1711 | +0.05 | 0.1702 | -0.46 |
| rise | s3 | a221oi_1 | A1 -> Y | fall | 0.2814 | 0.2711 | -3.68 | 0.2690 | -4.40 |
| rise | s4 | mux2i_1 | A0 -> Y | rise | 0.5052 | 0.4915 | -2.70 | 0.4866 | -3.68 |
| rise | s5 | fa_2 | A -> SUM | rise | 0.7118 | 0.6944 | -2.44 | 0.6852 | -3.74 |
| rise | s6 | ebufn_2 | A -> Z | rise | 0.8704 | 0.8526 | -2.05 | 0.8419 | -3.28 |
| fall | s1 | clkinv_8 | A -> Y | rise | 0.0531 | 0.0531 | +0.09 | 0.0532 | +0.13 |
| fall | s2 | nor3b_4 | A -> Y | fall | 0.0816 | 0.0813 | -0.40 | 0.0804 | -1.48 |
| fall | s3 | a221oi_1 | A1 -> Y | rise | 0.3109 | 0.3128 | +0.61 | 0.3108 | -0.04 |
| fall | s4 | mux2i_1 | A0 -> Y | fall | 0.4613 | 0.4751 | +2.99 | 0.4710 | +2.11 |
| fall | s5 | fa_2 | A -> SUM | fall | 0.8313 | 0.8467 | +1.86 | 0.8397 | +1.02 |
| fall | s6 | ebufn_2 | A -> Z | fall | 0.9756 | 0.9914 | +1.61 | 0.9828 | +0.74 |

The largest ccs_ceff error is -3.68% at s3 (a221oi_1) on the rise launch, within the bound of 10%. The largest dmp_ceff_elmore error is -4.40% at s3 (a221oi_1) on the rise launch.

The SDF arc checked is nor3b_4 A -> Y of s2 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 0.029222 | 6.664 | 0.026943 | 0.026943 | 0.026943 |
| rise | 0.027036 | 6.964 | 0.128384 | 0.128379 | 0.128379 |

The chain took 6.6 core-seconds of ngspice and OpenSTA.

## Chain pi_fanout

The chain `chains/pi_fanout.toml` holds one a221oi_1 from C1 to Y, whose pi wire of 2 fF, 100 ohm and 4 fF carries the output port and one clkinv_8 input at its far end. Its input port is driven with a transition of 0.1 ns and its output port carries 0 fF. Each net is a pi wire of 2 fF at the driver, 100 ohm and 4 fF at the far end. Each added load hangs on the far end of its net.

The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pins with any added loads and, on ebufn_2 Z, the driver pin's own capacitance.

| Net | Driver | Receiver | Wire R (ohm) | Wire C (fF) | Total C (fF) |
|---|---|---|---|---|---|
| `out` | s1:Y | out and 1 added load | 100 | 6 | 23.98 |

Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are against ngspice in percent.

| Launch | Stage | Cell | Arc | Output edge | ngspice | ccs_ceff | Error | dmp_ceff_elmore | Error |
|---|---|---|---|---|---|---|---|---|---|
| rise | s1 | a221oi_1 | C1 -> Y | fall | 0.1055 | 0.1084 | +2.75 | 0.1085 | +2.85 |
| fall | s1 | a221oi_1 | C1 -> Y | rise | 0.4642 | 0.4560 | -1.75 | 0.4560 | -1.76 |

The largest ccs_ceff error is +2.75% at s1 (a221oi_1) on the rise launch, within the bound of 10%. The largest dmp_ceff_elmore error is +2.85% at s1 (a221oi_1) on the rise launch.

The SDF arc checked is a221oi_1 C1 -> Y of s1 under dmp_ceff_elmore. The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and effective capacitance it prints.

| Output edge | Slew (ns) | Ceff (fF) | Lookup (ns) | report_dcalc (ns) | SDF (ns) |
|---|---|---|---|---|---|
| fall | 0.1 | 19.53 | 0.108467 | 0.108468 | 0.108468 |
| rise | 0.1 | 26.06 | 0.456009 | 0.456013 | 0.456013 |

The chain took 4.4 core-seconds of ngspice and OpenSTA.
