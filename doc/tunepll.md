# QUARP TunePLL core

## 1. Design

The TunePLL core holds the parts of the tuning loop that set the ratio f_c/f_tune: the bias with the V-to-I, the current-starved relaxation VCO with its hysteretic comparator, the log-domain low-pass filter and the two capacitor arrays. The phase detector, the charge pump, C_loop's node and the layout come with later work. Every current in the core is a copy of I_tune, so the VCO frequency and the filter corner move together, and f_c/f_tune = (1/π)(C_vco/C_bias)·ln((1+Y)/(1+1/X)) = 1.936 for X = 1, Y = 2 and C_vco/C_bias = 15.

The schematic is written from the parameters X, Y, cratio and C_unit by `quarp block tunepll` or `TunePLL(...).netlist()`, with Hdl21 and ihp-hdl21, and the plain SPICE writer gives the same devices. The core is one subcircuit, tunepll_core, built from four cells.

| Cell | Contents |
|------|----------|
| tunepll_bias | V-to-I and its bound, the master of the I_tune copies, the pMOS master, the short masters of the comparator and logic, gate capacitors on the bias lines, the itune monitor |
| tunepll_vco | the ramp sources and switches, the threshold units and the comparator, the starved logic and the fvco buffer |
| tunepll_filter | M1 to M4, the follower that holds M4 at I_tune, and the sinks of the V_bias node |
| tunepll_caps | C_vco (cratio units) and C_bias (one unit) of the compact array's cap_cmim unit |

The ports of tunepll_core are listed in the following table. nbias, the master of the copies, is a port so that the open-loop benches can force I_tune into it; in the block it is fed by the V-to-I alone.

| Port | Direction | Function |
|------|-----------|----------|
| vdd, vss | supply | 1.2 V and ground |
| vctrl | input | V-to-I gate; at vdd the V-to-I is off |
| nbias | analog | master of the I_tune copies |
| fvco | output | buffered VCO output, high while vc ramps up |
| isens | input | detector current, sunk by M1 |
| ibias | output | filter output current, sunk by M2 |
| itune | output | copy of I_tune |

## 2. Circuits

### 2.1 Bias and V-to-I

The master is an sg13_hv_nmos diode of 2.5 µm/15 µm that carries I_tune. Every copy that sets a time constant (both ramp currents, the filter's sinks, the pMOS master and its feed) and the itune monitor are devices of the same size, 37.5 µm² each, so that their threshold mismatch stays near 1 mV. The pMOS copies hang from a pMOS diode of the same size fed by one nMOS copy. The copies whose ratio sets no time constant (the feeds of the short masters and the follower's source) have the master's W/L at a length of 3 µm. The comparator and the logic need speed more than ratio accuracy, so they draw from two short masters of 1 µm/1 µm at 4·I_tune, one nMOS and one pMOS, with gate capacitors of 5 µm/5 µm on their lines, where the VCO's edges couple in. nbias and pbias need no capacitor of their own, because the matched copies' gates hold them.

The V-to-I is an sg13_hv_pmos of 1 µm/2 µm with its gate on vctrl, in weak inversion at the locked currents. Its source is fed through a bound device, an sg13_hv_pmos of 0.3 µm/50 µm with its gate on vss. With vctrl at 0 V the bound saturates and sets the cold-start current; near lock it is a small resistance in the V-to-I's source.

### 2.2 Hysteretic comparator

The comparator compares the current of pMOS threshold units, whose gates sit on vc, with a reference current I_R = 12·I_tune. The units are sg13_hv_pmos of 8 µm/1.6 µm with their sources on vdd. The drains of 1 + 1/X units are on the sense node. The drains of the Y - 1/X further units are steered, by a pMOS switch into the sense node while vc ramps up and by an nMOS switch to vss while it ramps down, so that 1 + Y units feed the sense node while vc rises and 1 + 1/X while it falls. A unit carries I_0·exp((vdd - vc)/(n_t·U_t)), so the comparator trips when 1 + Y units carry I_R on the way up and when 1 + 1/X units carry it on the way down, and

V_thvco = n_t·U_t·ln((1+Y)/(1+1/X)),

with n_t the slope factor of one unit at the trip. Only the unit count enters V_thvco. The reference current, the sink and the gain stage set where the window lies, not how wide it is. Every unit keeps its source on vdd and its current flowing, so no unit turns on or off at a trip and the units' gate capacitance on vc is the same in both half periods. A former version switched the switched group's source between vdd and vss, and that node stopped ngspice's transient with "timestep too small" in 1 of 40 mismatch samples with any of the integration settings tried.

The units' drains meet at the sense node. A sink takes 0.6·I_R and a diode of 0.3 µm/0.45 µm the rest, so that the node stays low in impedance through both half periods. Twelve copies of the diode pull the decision node against a pMOS source from the short master, drawn for about 12·0.4·I_R, so the decision node swings where the units' current passes the sink and the diode's share together. Two starved inverters (16·I_tune) turn the decision into the state and its complement, which drive the ramp and steering switches, and two more buffer fvco.

### 2.3 Ramp

vc is charged through an sg13_hv_pmos copy of I_tune and discharged through an sg13_hv_nmos copy, each through a switch of 0.3 µm/3 µm. The switches are long so that the off branch leaks little onto vc. The idle copy's current is steered into a clamp of the same size, a pMOS to vss for the up copy and an nMOS from vdd for the down copy, both driven by the state's complement. The idle copy's drain then rests about a threshold from the far rail instead of at it, so that neither copy leaves saturation. Without the clamps the idle sink's drain fell towards vss at every edge, and nbias dipped there by about 1.5 mV, 4 % of every copy's current (a transient of one mismatch sample at typ, 27 °C, 10 kHz); the dip with the clamps was not measured. The up and down currents come from different masters, and their mismatch cancels to first order in the period.

### 2.4 Filter

M1 and M2 are matched sg13_lv_nmos of 0.5 µm/0.5 µm, M1 a diode on isens and M2 the output on ibias with its gate on V_bias. M3 and M4 are sg13_hv_pmos of 0.8 µm/1 µm in one n-well tied to their common source, the follower node. M4's gate is on isens, and a follower loop (a sink of I_tune on M4's drain, an nMOS of 1 µm/1 µm that takes the rest of a 3·I_tune source) holds M4 at I_tune. M3 is a diode on V_bias, which a sink of I_tune discharges. The node equation is then C_bias·dV_bias/dt = I_tune·(exp((V_sens - V_bias)/(n·U_t)) - 1), the filter of "A Self-Biased PLL-Tuned AER Pixel for High-Speed Infrared Imagers" (section 2), with f_c = I_tune/(2π·n·U_t·C_bias). The V_bias node carries M2's gate, M3 and the sink's drain. Only the sink's current enters f_c, because at equilibrium M3 carries it and M3's conductance is I_tune/(n·U_t).

### 2.5 Device sizes

The device sizes and the reason for each are given in the following table. Every device whose drain or source touches a node below 10 nA is an sg13_hv device. M1 and M2 are the only thin-oxide devices, and their terminals sit on the µA path (isens, ibias, V_bias and vss), which a test holds.

| Device | Type | W/L (µm) | Reason |
|--------|------|----------|--------|
| master, matched copies, monitor | hv nMOS, hv pMOS | 2.5/15 | 37.5 µm², the copies' term of the mismatch estimate (section 3) |
| short copies | hv nMOS, hv pMOS | 0.5/3, widths ×4 and ×3 | the master's W/L, ratios that set no time constant |
| short masters | hv nMOS, hv pMOS | 1/1 at 4·I_tune | small capacitance in the comparator and logic |
| V-to-I | hv pMOS | 1/2 | weak inversion at the locked currents |
| bound | hv pMOS | 0.3/50 | saturates at about ten times the largest locked I_tune with vctrl at 0 V |
| threshold unit | hv pMOS | 8/1.6 | weak inversion at the trip, 3.2 % of V_thvco's spread, gate share on vc matched to the V_bias share |
| steering switch and dump | hv pMOS, hv nMOS | 1/0.45 | the switched units' drains into the sense node or to vss |
| sense diode, gain copies | hv nMOS | 0.3/0.45 | small capacitance on the sense and decision nodes |
| inverters | hv | 0.3/0.45, starved at 16·I_tune | full swing, current bounded |
| ramp switches and clamps | hv | 0.3/3 | leakage onto vc below 1 % of the smallest I_tune |
| M1, M2 | lv nMOS | 0.5/0.5 | moderate inversion at 1 µA, 1.8 fF of gate on V_bias |
| M3, M4 | hv pMOS | 0.8/1 | weak inversion at I_tune, small capacitance on V_bias |
| follower | hv nMOS | 1/1 | holds M4 at I_tune |
| fast bias-line capacitors | hv | 5/5 | hold nfast and pfast through the VCO's edges |
| C_vco, C_bias | cap_cmim | 8.11/8.11 | the compact array's unit of 99.96 fF |

## 3. Matching

### 3.1 Hand estimate

In weak inversion a device's current error is its threshold error over n·U_t, beside the kit's mobility and width terms. quarp/analysis/mismatch.py reads the kit's Pelgrom coefficients from its ngspice mismatch files (4.5 mV·µm for sg13_hv_pmos and 7 mV·µm for sg13_hv_nmos, 1 %·µm for a cap_cmim unit), and `python -m quarp.tunepll.matching` applies them to the core's sizes. The spread of f_c/f_tune has three independent parts.

- V_thvco. The rising trip sees the sum of the 1 + Y units and the falling trip that of the 1 + 1/X units. With X = 1 and Y = 2 the two lasting units enter the logarithm with weights 1/3 - 1/2 and the switched one with 1/3, so V_thvco's relative spread is sqrt(1/6)/ln 1.5 = 1.007 times that of one unit.
- Copies. f_c follows the filter's sink, and f_vco the mean of the two ramp currents, the up current reaching the ramp through the pMOS feed and the pMOS master. The nMOS master is common to all of them and cancels. The sink enters with weight 1 and each of the four devices of the ramp with weight 1/2.
- C_vco/C_bias. One unit of C_bias against fifteen of C_vco gives sqrt(1 + 1/15) times the unit's 0.123 %.

The estimate is given in the following table, once at the low end of the kit's slope factors (1.33 for sg13_hv_nmos, 1.49 for sg13_hv_pmos), where a threshold step moves the current most, and once at the slope factors that the kit's model gives at the typical point (1.38 for the nMOS copies at 510 pA, and 1.54 to 1.57 for the pMOS units and copies, taken as 1.55).

| Term | Devices | 1σ at the kit's low n | 1σ at the typical n |
|------|---------|-----------------------|---------------------|
| one threshold unit | hv pMOS 8/1.6 | 3.27 % | 3.15 % |
| V_thvco | three units | 3.29 % | 3.17 % |
| the filter's sink | hv nMOS 2.5/15 | 3.33 % | 3.21 % |
| ramp-down copy, pMOS feed | hv nMOS 2.5/15, each | 3.33 % | 3.21 % |
| ramp-up copy, pMOS master | hv pMOS 2.5/15, each | 1.91 % | 1.84 % |
| copies together | | 4.29 % | 4.14 % |
| C_vco/C_bias | cap_cmim 8.11/8.11 | 0.13 % | 0.13 % |
| f_c/f_tune, root sum of squares | | 5.41 % | 5.21 % |

Both estimates lie under the design target of 6 %, which leaves a 40-sample figure room for its own error of 11 % before it reaches the 8 % of row 3.

### 3.2 Monte Carlo

@MC_SECTION@

## 4. Open-loop benches

A fixed vctrl would give I_tune spans of more than three decades over the corners, so every bench forces I_tune with a bench current into nbias, with vctrl at vdd and the V-to-I off. Each bench first measures C_vco at its corner by .ac, then V_thvco by a DC sweep of vc in both directions at a first I_tune, sets I_tune = 2·V_thvco·C_vco·f_ref, and measures V_thvco again at that current. The I_tune of every point is printed. vc is held by a bench resistor of 1 Ω for the DC and .ac analyses, above the comparator's window so that the comparator has one state, and by a bench switch that opens 1 µs into each transient run in which the VCO runs. Held by the switch alone through the sweeps, vc lost the rising branch at the falling trip in the vco bench (fast, 2 kHz, 27 °C), and two cold slow points found no trip at all. Each bench sets ngspice's fallback pseudo-transient to 10 ms. Its default of 2 ns ended with pbias near vdd and V_bias near 0 V wherever Newton's method missed the operating point, which cost the filter bench its corner at slow, 50 kHz, -40 °C. The benches run on the schematic with `[spice] options = "abstol=1e-15 reltol=1e-4"` and a largest time step of a thousandth of the period.

The openloop bench measures the signed systematic terms of the ratio at every point. The share of C_vco on vc is the capacitance on vc beyond the array's own C_vco, taken just below and just above the window (the two half periods), with the array's wiring of 9.405 fF as a bench capacitor. The share of C_bias on V_bias is taken with a probe current at a hundred times f_c, with the array's wiring of 0.691 fF as a bench capacitor. Both wiring figures come from `make caparray-wiring`. The period lengthening is I_tune/(2·V_thvco·C_vc) over f_vco, less one. The slope-factor term is n_t/n - 1, with n_t of a replica unit at the rising trip and n of a replica of M3 at I_tune. The bench prints their signed sum (terms_pct) beside the ratio's own error against (1/π)(C_vco/C_bias)·ln 1.5 of its arrays (ratio_err_pct).

The figures below come from `signoff sim` of each bench at every corner, at -40, 27 and 85 °C and at 2, 10 and 50 kHz, at commit @CORNERS_COMMIT@, as `make tunepll-corners` runs it, and `python -m quarp.tunepll.report` made the tables. `signoff run signoff/tunepll.toml` runs the openloop and comparator benches at all 45 points, the V-to-I bench at all 15 and the vco and filter benches at typ, each against a row of the configuration, and the openloop bench's 40 mismatch samples at typ, 27 °C, 10 kHz.

## 5. Results

### 5.1 Comparator

V_thvco follows n_t·U_t·ln((1+Y)/(1+1/X)) within -1.5 % to +0.5 % at every point, where n_t is the slope factor of one threshold unit at the trip, taken from the kit's model by the bench (row comparator_vthvco, ±5 %). The sweep's step of 0.1 mV is 0.6 % of V_thvco. I_tune spans 65 pA to 3.3 nA.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | n_t | Lower trip (V) | Upper trip (V) | V_thvco (mV) | Against hand (%) |
|---|---|---|---|---|---|---|---|---|
| typ | 50 | 27 | 2399 | 1.534 | 0.7010 | 0.7171 | 16.10 | 0.06803 |

### 5.2 VCO

f_vco falls short of the hand value I_tune/(2·V_thvco·C_vc), with C_vc the capacitance on vc (the array and the units' gates), by 9 % to 32 %. The comparator and logic lengthen each half period: the decision node must glide from its rail to the first inverter's threshold on a current that only grows with the ramp, and at kHz rates the ramp moves V_thvco in 10 µs to 250 µs. This is far beyond the 2 % that the plan allows the comparator delay (row vco_delay, a listed miss). A decade beyond each reference the error moves, by -6 % to +1 % at a tenth of the 2 kHz current and by -5 % to -30 % at ten times the 50 kHz current. At three points of 2 kHz fvco gives twice as many edges as vc has periods (column "Extra fvco edges"), because the slow decision node crosses the first inverter more than once. Two points end in ngspice's "timestep too small" and give no f_vco.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | C on vc (fF) | f_vco (Hz) | Period lengthening (%) | f_vco a decade beyond (Hz) | Its error (%) | Extra fvco edges (%) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 50 | 27 | 2429 | 1509 | 44810 | 11.57 | 383900 | -14.34 | 0.003354 |

### 5.3 Filter

f_c by .ac lies within -1.2 % to +2.3 % of I_tune/(2π·n·U_t·C_bias) at every measured point, where n is the slope factor of a replica of M3 at I_tune and C_bias the unit at that corner. The step gives f_c 3 % to 6 % below the .ac figure, because the 2 % step is taken on the exponential characteristic. Two points give no value (a probe operating point at fs, 2 kHz, -40 °C and the .ac measure at typ, 50 kHz, -40 °C).

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | n of M3 | C_bias (fF) | Hand f_c (Hz) | f_c by .ac (Hz) | f_c by step (Hz) | .ac against hand (%) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 50 | 27 | 2394 | 1.565 | 99.96 | 94140 | 93530 | 90790 | -0.6446 |

### 5.4 Open-loop ratio, supply current and V_bias load

The open-loop ratio f_c/f_vco is given against the band of row 2, 1.5488 to 2.3232. By .ac it lies from 2.041 to 2.540, with 8 of 30 points above the band, and by the step from 1.997 to 2.470, with 3 points above. Every miss lies above the band and comes from the VCO's lengthened period. The f_c of the step is taken with vc held, and f_vco with the VCO running.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | f_vco (Hz) | f_c .ac (Hz) | f_c step (Hz) | Ratio .ac | Ratio step | I_dd (µA) | V_bias share (%) | In band |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 70.49 | 1707 | 3771 | 3567 | 2.209 | 2.090 | 0.02123 | 4.356 | yes |
| typ | 2 | 27 | 93.98 | 1629 | 3724 | 3609 | 2.286 | 2.216 | 0.01629 | 4.314 | yes |
| typ | 2 | 85 | 116.7 | 1574 | 3739 | 3649 | 2.376 | 2.319 | 0.01576 | 4.330 | no (above) |
| typ | 50 | -40 | 1844 | 44480 | 96010 | 91470 | 2.159 | 2.056 | 0.4749 | 4.357 | yes |
| typ | 50 | 27 | 2394 | 44130 | 93530 | 90790 | 2.120 | 2.057 | 0.3977 | 4.307 | yes |
| typ | 50 | 85 | 2902 | 42660 | 92290 | 90120 | 2.164 | 2.113 | 0.3736 | 4.312 | yes |
| slow | 2 | -40 | 86.73 | 1884 | 4166 | 3979 | 2.211 | 2.112 | 0.01871 | 3.941 | yes |
| slow | 2 | 27 | 104.7 | 1746 | 3738 | 3638 | 2.141 | 2.084 | 0.01434 | 3.900 | yes |
| slow | 2 | 85 | 129.1 | 1665 | 3728 | 3647 | 2.239 | 2.191 | 0.01379 | 3.911 | yes |
| slow | 50 | -40 | 2031 | 39310 | 94930 | 90940 | 2.415 | 2.314 | 0.4086 | 3.885 | no (above) |
| slow | 50 | 27 | 2649 | 45170 | 93160 | 90780 | 2.062 | 2.010 | 0.3603 | 3.895 | yes |
| slow | 50 | 85 | 3212 | 45090 | 92040 | 90060 | 2.041 | 1.997 | 0.3477 | 3.897 | yes |
| fast | 2 | -40 | 62.91 | 1621 | 3785 | 3552 | 2.335 | 2.191 | 0.02737 | 4.872 | no (above) |
| fast | 2 | 27 | 84.09 | 1531 | 3736 | 3602 | 2.441 | 2.353 | 0.02082 | 4.829 | no (above) |
| fast | 2 | 85 | 104.3 | 1482 | 3763 | 3659 | 2.540 | 2.470 | 0.02190 | 4.848 | no (above) |
| fast | 50 | -40 | 1660 | 42810 | 97120 | 91910 | 2.269 | 2.147 | 0.5489 | 4.872 | yes |
| fast | 50 | 27 | 2127 | 41370 | 93210 | 90060 | 2.253 | 2.177 | 0.4317 | 4.818 | yes |
| fast | 50 | 85 | 2593 | 39720 | 92390 | 89860 | 2.326 | 2.262 | 0.3956 | 4.825 | no (above) |
| sf | 2 | -40 | 71.27 | 1737 | 3831 | 3623 | 2.206 | 2.086 | 0.02467 | 4.341 | yes |
| sf | 2 | 27 | 93.36 | 1617 | 3715 | 3600 | 2.297 | 2.226 | 0.01781 | 4.301 | yes |
| sf | 2 | 85 | 116.5 | 1571 | 3759 | 3669 | 2.392 | 2.335 | 0.01693 | 4.318 | no (above) |
| sf | 50 | -40 | 1859 | 44880 | 97330 | 92590 | 2.169 | 2.063 | 0.5324 | 4.342 | yes |
| sf | 50 | 27 | 2378 | 43970 | 93450 | 90620 | 2.125 | 2.061 | 0.4314 | 4.293 | yes |
| sf | 50 | 85 | 2898 | 42500 | 92640 | 90410 | 2.179 | 2.127 | 0.4016 | 4.299 | yes |
| fs | 2 | -40 | 71.70 | 1722 | 3814 | 3613 | 2.214 | 2.098 | 0.01900 | 4.373 | yes |
| fs | 2 | 27 | 94.59 | 1637 | 3732 | 3618 | 2.280 | 2.211 | 0.01505 | 4.331 | yes |
| fs | 2 | 85 | 116.8 | 1577 | 3723 | 3636 | 2.361 | 2.306 | 0.01480 | 4.345 | no (above) |
| fs | 50 | -40 | 1837 | 44210 | 94990 | 90620 | 2.148 | 2.050 | 0.4273 | 4.375 | yes |
| fs | 50 | 27 | 2395 | 43940 | 93040 | 90290 | 2.117 | 2.055 | 0.3664 | 4.323 | yes |
| fs | 50 | 85 | 2919 | 42940 | 92360 | 90140 | 2.151 | 2.099 | 0.3509 | 4.328 | yes |

The core draws 0.35 µA to 0.55 µA from vdd at 50 kHz with I_sens at 1 µA, the forced I_tune counted as if the V-to-I drew it, which is within the 1.0 µA of row 4 before the charge pump and the phase detector are added. The capacitance on V_bias other than C_bias (M2's gate, M3, the sink's drain and the array's 0.691 fF of wiring from `make caparray-wiring`) is 3.9 % to 4.9 % of C_bias, within the 6 % line of design review R2 and R10. The devices alone give 3.6 fF to 3.7 fF.

### 5.5 V-to-I

With vctrl at 0 V the bound gives 23.6 nA to 40.6 nA, 7.4 to 23.8 times the locked I_tune at 50 kHz of the plan's slope factor (row vtoi_cold, 3 to 30). At the 2 kHz current the V-to-I is in weak inversion (n_i 1.52 to 1.68). At the 50 kHz current the bound's resistance degenerates it, and n_i reads 2.2 to 3.2, so K_I there is smaller by up to half. That is a listed miss for the charge-pump work.

| Corner | f_ref (kHz) | T (degC) | Cold-start I_tune (nA) | Over the 50 kHz I_tune | vctrl at 2 kHz (V) | n_i at 2 kHz | vctrl at 50 kHz (V) | n_i at 50 kHz |
|---|---|---|---|---|---|---|---|---|
| typ | - | -40 | 32.20 | 17.01 | 0.6666 | 1.545 | 0.5543 | 2.365 |
| typ | - | 27 | 29.72 | 12.20 | 0.7903 | 1.597 | 0.6380 | 2.608 |
| typ | - | 85 | 28.83 | 9.910 | 0.9108 | 1.658 | 0.7198 | 2.833 |
| slow | - | -40 | 24.90 | 11.97 | 0.6126 | 1.568 | 0.4952 | 2.637 |
| slow | - | 27 | 23.71 | 8.856 | 0.7368 | 1.621 | 0.5769 | 2.927 |
| slow | - | 85 | 23.57 | 7.373 | 0.8576 | 1.682 | 0.6568 | 3.189 |
| fast | - | -40 | 40.60 | 23.80 | 0.7205 | 1.524 | 0.6124 | 2.161 |
| fast | - | 27 | 36.55 | 16.64 | 0.8438 | 1.574 | 0.6976 | 2.365 |
| fast | - | 85 | 34.74 | 13.25 | 0.9641 | 1.637 | 0.7810 | 2.557 |
| sf | - | -40 | 36.10 | 19.08 | 0.6920 | 1.534 | 0.5811 | 2.300 |
| sf | - | 27 | 32.92 | 13.51 | 0.8149 | 1.586 | 0.6647 | 2.534 |
| sf | - | 85 | 31.61 | 10.87 | 0.9348 | 1.648 | 0.7464 | 2.751 |
| fs | - | -40 | 28.48 | 15.05 | 0.6412 | 1.553 | 0.5274 | 2.440 |
| fs | - | 27 | 26.67 | 10.94 | 0.7656 | 1.607 | 0.6110 | 2.694 |
| fs | - | 85 | 26.16 | 8.992 | 0.8868 | 1.668 | 0.6929 | 2.926 |

## 6. Hand comparisons

tests/test_tunepll.py holds V_thvco, f_vco and f_c at typ, 27 °C, 50 kHz to the hand analysis of quarp/analysis/pll.py, from the record of `make tunepll-record` at commit 5f1e8bc (tests/cases/tunepll_typ.txt). The bench prints the slope factors n_t of a threshold unit at the trip and n of M3 at I_tune, taken from the kit's models at those points. The comparisons are listed in the following table.

| Figure | Measured | Hand | Tolerance | Catches |
|--------|----------|------|-----------|---------|
| V_thvco | 16.10 mV | n_t·U_t·ln 1.5 = 16.09 mV (n_t = 1.534) | ±5 % | X and Y swapped (-29 %), half the hysteresis |
| f_vco | 44.8 kHz | I_tune/(2·V_thvco·C_vc) = 50.0 kHz | -25 % to +2 % | X and Y swapped (+41 %), a factor of 2, a reversed ramp (no oscillation) |
| f_c (.ac) | 93.5 kHz | I_tune/(2π·n·U_t·C_bias) = 94.1 kHz (n = 1.565) | ±10 % | a factor of 2 |

The VCO's tolerance is one-sided because the comparator's delay can only lengthen the period.

## 7. Run time

The openloop bench times its transient run of the running core with ngspice's `rusage` (benches/trantime.py). At typ, 27 °C, with the thirty points sharing eight cores, the run took 4.46 s of CPU per reference cycle at 2 kHz and 4.41 s at 50 kHz, or 5.5 s and 5.0 s per VCO cycle, at 2.1 ms per time point and a largest step of a thousandth of the period. Over the thirty points the figures lie from 3.3 s to 4.6 s per reference cycle. The time per cycle does not depend on f_ref, because the time step follows the period. One trial with a largest step of a fiftieth of the period (typ, 27 °C, 50 kHz, at commit 5f1e8bc) ran 902 points instead of 17,211, but the VCO no longer gave the periods that the bench measures, so a coarser step is not a free saving.

The plan's CI budget ("QUARP Architecture", section 5) assumed 30 s for a 40-cycle lock run, 0.75 s per cycle. The budget worked out again from the measured time per cycle is given in the following table, for a lock run that ends 12 cycles after lock (about 40 cycles) and swap-fault runs that end at cycle 5 with the VCO at its bound (about ten times as many VCO cycles).

| Item | Runs | CPU time each | Total on 2 cores |
|------|------|---------------|------------------|
| lock deck, 5 corners × 3 temperatures × 2 references, 40 cycles at 4 s | 30 | 160 s | 40 min |
| Monte Carlo, 40 samples | 40 | 160 s | 53 min |
| C_vco-cut fault, row fc_ratio | 30 | 160 s | 40 min |
| UP/DN-swap fault, 5 cycles at ten VCO cycles each | 30 | 200 s | 50 min |
| open-loop benches of this core, as signed off now | 111 | 2 s to 30 s | 8 min |
| DRC, LVS, extraction, build, unit tests | | | 15 min |
| total | | | 206 min |

The total is nearly four times the 55 min of the plan, so design review R7 still stands: the lock bench must cost about a quarter of the time per cycle that this core takes now, by fewer time points on the ramps or a lighter core, and its own timed run must confirm the budget.

## 8. Open points

- The comparator's delay lengthens the VCO period by 9 % to 32 %, and every miss of the open-loop ratio comes from it. A latch whose decision is taken on low-impedance nodes, or a larger comparator current within the 340 nA of the supply budget, must bring it towards the plan's 2 %.
- fvco gives double edges at three points at 2 kHz, which the phase detector would count. The buffer needs hysteresis that ngspice can integrate.
- Four bench points of the 90 give no value from ngspice's "timestep too small" or a failed measure, and stand in the pending list.
- The V-to-I's slope factor rises to 2.2 to 3.2 near 50 kHz, which the charge-pump work must take into K_I.
- M2's drain sits at 0.6 V and M1's at its gate voltage, so I_bias/I_sens is 1.18 at DC. The ratio f_c/f_tune does not depend on it, but the integrator sees the gain.
- The closed loop, C_loop's node and the layout are not built, and every row that needs them stays open.
