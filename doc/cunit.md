# QUARP C_unit study

## 1. The question

TunePLL's capacitors are all built of one cap_cmim unit, C_unit. C_vco holds 15 units, C_bias one and C_loop about seven. The unit sets the currents of the whole block, because I_tune = 2·V_thvco·C_vco·f_ref, and with them the leakage that the smallest currents can bear. It sets the area of the arrays, which take most of the block's 2500 µm², and it sets how large the fixed capacitance on the filter's V_bias node is next to C_bias. This study compares units of 50, 65, 80 and 100 fF on each of these counts and chooses one.

The figures come from three runs, each named where its figures are used:

- `signoff run signoff/prims.toml` at commit 38774d0 drew the compact arrays at every unit (cells cvco_cbias_u50 to cvco_cbias_u80 and cloop_u50 to cloop_u80 beside cvco_cbias and cloop at 100 fF), found them free of DRC violations, matched them by LVS and extracted them with Magic.
- `make cunit` at commit 681f259 simulated the switch off currents and the V_bias device capacitances with the kit's models (ngspice-45, one thread a run, 13 runs). The results are recorded in tests/cases/cunit_leakage.txt and tests/cases/cunit_vbias.txt, and `python -m quarp.analysis.cunit` prints every table of this study from them.
- `make caparray-wiring` after the sign-off run recorded Magic's wiring on the cbias net in tests/cases/caparray_compact_extracted.txt.

tests/test_cunit.py holds each kind of figure at one point to a hand value or a second simulation: the currents, both leakage limits, the switch length, the offset term, the V_bias share, the C_vco/C_bias spread, the off current against the plan's table, and the .ac capacitances against a 10 mV charge ramp.

## 2. Arrays

The compact arrays are drawn as described in "QUARP primitive library", section 3. C_vco and C_bias form a 4 × 4 core with a dummy edge, and C_loop is two rows of four units with one place left empty and no dummy edge. The outlines below are those of the drawn cells in the sign-off run at 38774d0. The plan's budget lines are 1600 µm² for C_vco and C_bias and 700 µm² for C_loop, within the block's 2500 µm² (row 6). The stretch outline of 40 µm × 40 µm (1600 µm²) is meant for the whole block.

| C_unit | Side | C_vco/C_bias | C_loop | Both | Share of 2500 µm² | Share of 40 × 40 µm |
|--------|------|--------------|--------|------|-------------------|---------------------|
| 50 fF  | 5.72 µm | 30.4 × 30.4 µm (922 µm²)  | 25.9 × 13.2 µm (343 µm²) | 1264 µm² | 51 % | 79 % |
| 65 fF  | 6.53 µm | 33.6 × 33.6 µm (1129 µm²) | 29.1 × 14.9 µm (433 µm²) | 1562 µm² | 62 % | 98 % |
| 80 fF  | 7.25 µm | 36.5 × 36.5 µm (1331 µm²) | 32.0 × 16.3 µm (522 µm²) | 1852 µm² | 74 % | 116 % |
| 100 fF | 8.11 µm | 39.9 × 39.9 µm (1594 µm²) | 35.4 × 18.0 µm (639 µm²) | 2232 µm² | 89 % | 140 % |

Every unit meets both budget lines. The ratio of the 100 fF array reads 14.994 at typ, slow and fast, against 14.85 to 15.15. The 1σ of C_vco/C_bias from the kit's mismatch model (1 %·µm over the unit's side, times √(1 + 1/15)) is 0.181 %, 0.158 %, 0.142 % and 0.127 % from 50 to 100 fF, all well within the 0.5 % that the mismatch budget allows. `make prims-mc` at 38774d0 gave 0.133 % for the 100 fF array over 40 samples.

## 3. Currents

I_tune at lock scales with the unit. The smallest current, at 85 °C, 2 kHz and the smallest slope factor (1.33), is 49.9, 64.9, 79.9 and 99.9 pA from 50 to 100 fF. At 100 fF the currents are those of the plan's table, as given below.

| Temperature | V_thvco | I_tune at 2 kHz | I_tune at 50 kHz |
|-------------|---------|-----------------|------------------|
| -40 °C | 10.8 to 14.8 mV | 65 to 89 pA   | 1.6 to 2.2 nA |
| 27 °C  | 13.9 to 19.1 mV | 84 to 115 pA  | 2.1 to 2.9 nA |
| 85 °C  | 16.6 to 22.8 mV | 100 to 137 pA | 2.5 to 3.4 nA |

At 50 fF every current is half as large. The comparator and logic bias, which are copies of I_tune, shrink with it, so a smaller unit saves supply current but leaves less current for every leakage.

## 4. Leakage

The plan allows leakage of 1 % of the smallest I_tune on C_vco and 2.5 % of the smallest pump current on C_loop. The pump current is k_i·I_tune, with k_i = 0.0471 from K_I = 0.1 at the greatest n_t/n_i of two hv pMOS devices (1.82/1.49). Each node is taken to carry two switches, an nMOS and a pMOS, whose off currents add.

| C_unit | Limit on C_vco | Limit on C_loop |
|--------|----------------|-----------------|
| 50 fF  | 0.499 pA | 0.0588 pA |
| 65 fF  | 0.649 pA | 0.0765 pA |
| 80 fF  | 0.799 pA | 0.0941 pA |
| 100 fF | 0.999 pA | 0.118 pA |

The off currents of sg13_hv switches of the kit's minimum width (0.3 µm) at 85 °C are given below in fA, at V_DS = 1.2 V (a switch whose off side is not held) and at 10 mV (the off side held at vctrl by a buffer with an offset of up to 10 mV). The drain junction of one PCell finger is included. At W/L = 1 µm / 1 µm and 1.2 V the same runs give 0.631 pA and 1.73 pA for the nMOS at tt and ff, and 1.16 pA and 2.80 pA for the pMOS, against the plan's 0.63, 1.7, 1.2 and 2.8 pA.

| L (µm) | nMOS ff, 1.2 V | nMOS sf, 1.2 V | pMOS ff, 1.2 V | pMOS sf, 1.2 V | nMOS ff, 10 mV | nMOS sf, 10 mV | pMOS ff, 10 mV | pMOS sf, 10 mV |
|---|---|---|---|---|---|---|---|---|
| 1   | 439 | 91   | 1749 | 1050 | 103  | 20.8 | 462  | 274  |
| 2   | 349 | 83.7 | 604  | 399  | 91.2 | 21.3 | 156  | 99.9 |
| 3   | 289 | 71.5 | 372  | 255  | 77.6 | 18.5 | 91.8 | 60.1 |
| 5   | 188 | 48   | 222  | 160  | 51.2 | 12.4 | 50.2 | 33.5 |
| 7   | 125 | 33   | 167  | 123  | 34   | 8.3  | 34.6 | 23.3 |
| 10  | 85  | 23.4 | 128  | 97.7 | 23   | 5.64 | 23.8 | 16.2 |

The channel length that each unit needs follows, for the worst of ff and sf.

| C_unit | C_vco, 1.2 V | C_vco, 10 mV | C_loop, 1.2 V | C_loop, 10 mV | k_p·φ_0 at that length |
|--------|--------------|--------------|---------------|---------------|------------------------|
| 50 fF  | 4.16 µm | 1.12 µm      | not met, 0.213 pA at 10 µm | 8.21 µm | 1.00 % |
| 65 fF  | 3.07 µm | 1 µm or less | not met | 6.45 µm | 1.00 % |
| 80 fF  | 2.48 µm | 1 µm or less | not met | 5.38 µm | 1.00 % |
| 100 fF | 1.92 µm | 1 µm or less | not met | 4.42 µm | 1.00 % |

No switch of up to 10 µm keeps C_loop within its limit when its off side is not held, at any unit. This confirms the plan's choice of a charge pump whose off branches are held at vctrl. With the off side held, the needed length falls from 8.2 µm at 50 fF to 4.4 µm at 100 fF. A held leakage at the limit gives a pump pulse of φ_0 = 0.025 cycles and an I_tune shift of k_p·φ_0 = 1.00 %, within the 2 % line. An unheld 10 µm switch would give 3.62 % at 50 fF and 1.81 % at 100 fF. The held figures leave out the drain junction at the node's own voltage. One run outside the recorded set, with the switch truly off and vctrl at 0.6 V, gave about 25 fA at any length, mostly from the pMOS drain to its well at vdd. That is a fifth of the C_loop limit at 100 fF and two fifths of it at 50 fF, and the charge-pump work must confirm it at its real vctrl.

## 5. Capacitance on V_bias

C_bias is one unit, so the fixed capacitance on V_bias weighs most at small units. The plan allows 6 % of C_bias for M2's gate, M3, M4 and the wiring. The devices were simulated at their operating points with every other terminal at AC ground (so that M4's bootstrap is not credited), at typ, slow and fast and at -40, 27 and 85 °C. The largest value of each is counted.

| Device | W/L (µm) | tt, 27 °C | Worst | Worst at |
|--------|----------|-----------|-------|----------|
| M2 C_gg, sg13_lv_nmos at 1 µA | 0.5/0.5 | 1.71 fF | 1.82 fF | ff, -40 °C |
| M2 C_gg, sg13_lv_nmos at 1 µA | 1/0.5   | 2.86 fF | 3.06 fF | ff, -40 °C |
| M3 C_dd, sg13_hv_pmos | 1/1   | 0.473 fF | 0.499 fF | ss, 85 °C |
| M3 C_dd, sg13_hv_pmos | 1.5/2 | 0.695 fF | 0.732 fF | ss, 85 °C |
| M4 C_gg, sg13_hv_pmos | 1/1   | 1.94 fF | 2.07 fF | ff, 85 °C |
| M4 C_gg, sg13_hv_pmos | 1/2   | 3.58 fF | 3.89 fF | ff, 85 °C |
| M4 C_gg, sg13_hv_pmos | 1.5/2 | 5.31 fF | 5.67 fF | ff, 85 °C |

The array's own wiring on the cbias net, to ground and to cvco, is 0.565, 0.607, 0.644 and 0.691 fF from 50 to 100 fF (Magic, sign-off run at 38774d0). The share of C_bias that results is given below for the smallest devices, M2 at 0.5/0.5 µm and M3 and M4 at 1/1 µm. Every larger pair of 2 or 3 µm² is rejected at every unit.

| C_unit | Devices | Wiring | Share | Verdict |
|--------|---------|--------|-------|---------|
| 50 fF  | 4.39 fF | 0.565 fF | 9.90 % | rejected |
| 65 fF  | 4.39 fF | 0.607 fF | 7.68 % | rejected |
| 80 fF  | 4.39 fF | 0.644 fF | 6.29 % | rejected |
| 100 fF | 4.39 fF | 0.691 fF | 5.08 % | kept, 0.92 fF left |

## 6. Choice

C_unit is 100 fF (99.96 fF drawn, 8.11 µm sides). It is the only unit of the four that keeps the fixed capacitance on V_bias within 6 % of C_bias with M4's gate counted in full, it needs the shortest switches, and its arrays still meet both budget lines, 1594 µm² against 1600 µm² and 639 µm² against 700 µm². The smaller units would save area and supply current, but each of them is rejected by the V_bias line.

The choice leaves three points for later work, and the arrays stay parametric in C_unit so that the choice can move.

- The stretch outline of 40 µm × 40 µm is not reached. The arrays alone take 140 % of it at 100 fF. Only a unit of about 65 fF or less would fit, and such a unit needs M4 in its own n-well, tied to its source, so that its gate capacitance is bootstrapped. That figure was not simulated here.
- The V_bias route from the array's cbias pin, at the centre of the array, down to M2, M3 and M4 under the bottom plate must stay within the 0.92 fF that is left at 100 fF. The core work measures the V_bias share on the drawn block.
- The charge pump must hold the off side of its switches at vctrl and use switches of about 4.4 µm or longer. Its leakage at ff and sf, 85 °C, confirms the unit.
