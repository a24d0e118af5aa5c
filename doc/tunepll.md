# QUARP TunePLL core

## 1. Design

The TunePLL core holds the parts of the tuning loop that set the ratio f_c/f_tune: the bias with the V-to-I, the current-starved relaxation VCO with its hysteretic comparator, the log-domain low-pass filter and the two capacitor arrays. The phase detector, the charge pump with its aid and C_loop close the loop around it (section 9); the layout comes with later work. Every current in the core is a copy of I_tune, so the VCO frequency and the filter corner move together, and f_c/f_tune = (1/π)(C_vco/C_bias)·ln((1+Y)/(1+1/X)) = 1.936 for X = 1, Y = 2 and C_vco/C_bias = 15. The devices that set the ratio are sized for a spread of about 5 % under mismatch (section 3), and the two device loads that move it in opposite senses, the threshold units' gates on vc and the devices on V_bias, are matched so that they cancel (section 5.5).

The schematic is written from the parameters X, Y, cratio and C_unit by `quarp block tunepll` or `TunePLL(...).netlist()`, with Hdl21 and ihp-hdl21, and the plain SPICE writer gives the same devices. The block is one subcircuit, tunepll, with the ports of the plan's port table, built from six cells: the four of the core below, tunepll_loop and tunepll_cloop (section 9).

| Cell | Contents |
|------|----------|
| tunepll_bias | V-to-I and its bound, the master of the I_tune copies, the pMOS master, the short masters of the comparator and logic, gate capacitors on their lines, the itune monitor |
| tunepll_vco | the ramp copies with their switches and clamps, the threshold units and the comparator, the starved logic and the fvco buffer |
| tunepll_filter | M1 to M4, the follower that holds M4 at I_tune, and the sinks of the V_bias node |
| tunepll_caps | C_vco (cratio units) and C_bias (one unit) of the compact array's cap_cmim unit |

The open-loop benches wire the four core cells as the block does, with nbias, the master of the copies, driven by a bench current instead of the V-to-I, and the proportional path's pulses held off. The core's nets that they reach are listed in the following table.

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

The V-to-I is an sg13_hv_pmos of 1 µm/2 µm with its gate on vctrl and its source on vdd, in weak inversion at the locked currents. Its drain feeds the master through a bound device, an sg13_hv_pmos of 0.3 µm/50 µm with its gate on vss. With vctrl at 0 V the V-to-I falls into its linear region and the bound sets the cold-start current; near lock the bound only drops a voltage in the V-to-I's drain, where it does not degenerate it. With the bound in the source, as drawn before, n_i rose from 1.52 to 1.68 at the 2 kHz currents to 2.16 to 3.19 at the 50 kHz currents; in the drain it is 1.50 to 1.62 and 1.54 to 1.66, a ratio of 1.02 to 1.04 over the 15 corner and temperature points, with the same cold-start current (vtoi bench, run by hand on the cells of commit eb79eea). Row vtoi_slope holds the ratio within 0.75 to 1.25.

### 2.2 Hysteretic comparator

The comparator compares the current of pMOS threshold units, whose gates sit on vc, with a reference current I_R = 24·I_tune. The units are sg13_hv_pmos of 8 µm/1.6 µm with their sources on vdd. The drains of 1 + 1/X units are on the sense node. The drains of the Y - 1/X further units are steered, by a pMOS switch into the sense node while vc ramps up and by an nMOS switch to vss while it ramps down, so that 1 + Y units feed the sense node while vc rises and 1 + 1/X while it falls. A unit carries I_0·exp((vdd - vc)/(n_t·U_t)), so the comparator trips when 1 + Y units carry I_R on the way up and when 1 + 1/X units carry it on the way down, and

V_thvco = n_t·U_t·ln((1+Y)/(1+1/X)),

with n_t the slope factor of one unit at the trip. Only the unit count enters V_thvco. The reference current, the sink and the gain stage set where the window lies, not how wide it is. Every unit keeps its source on vdd and its current flowing, so no unit turns on or off at a trip and the units' gate capacitance on vc is the same in both half periods. A former version switched the group's source between vdd and vss instead, and that node stopped ngspice's transient with "timestep too small" in 1 of 40 mismatch samples with any of the integration settings tried.

The units' drains meet at the sense node. A sink takes 0.6·I_R and a diode of 0.3 µm/3.6 µm the rest, so that the node stays low in impedance through both half periods. One gain device of 0.3 µm/0.6 µm, a gain of about 6 by length, pulls the decision node against a pMOS source. The source is four times a pMOS master of 0.3 µm/0.45 µm, and the master carries what a replica of the gain device draws from a replica of the sense diode fed with a quarter of the diode's share, 0.4·I_R/4. The source therefore carries the gain device's current at the diode's design share whatever the two devices' ratio is at that corner, and the decision node swings where the units' current passes the sink and the diode's share together. The decision node carries one narrow drain on each side and the first inverter's gate, 1.9 fF (an .ac probe of that node with the units' steering held, typ, 27 °C, vc at the upper trip, I_tune = 2.58 nA, a scratch deck and not a bench), where the former twelve gain copies and their wide source from the fast master put 9.7 fF there. Two starved inverters (16·I_tune) turn the decision into the state's complement and the state, which drive the ramp clamps and the ramp and steering switches, and two more buffer fvco from the state.

### 2.3 Ramp

vc is charged through an sg13_hv_pmos copy of I_tune and discharged through an sg13_hv_nmos copy, each through a switch of 0.3 µm/3 µm. The switches are long so that the off branch leaks little onto vc. The idle copy's current is steered into a clamp of the same size, a pMOS towards vss for the up copy and an nMOS towards vdd for the down copy, both driven by the state's complement, the first inverter's output. The idle copy's drain then rests about a threshold from the far rail instead of at it, so that neither copy leaves saturation. The clamps turn one inverter before the switches, which stops the ramp early and shortens the comparator's share of the period. Each clamp is in series with a copy of 2·I_tune (0.5 µm/3 µm twice, on nbias and pbias), so that while a clamp and its switch are both on, vc loses at most I_tune: without that bound, the ramp-up clamp and switch discharged vc by 33 mV at fast, 85 °C, 2 kHz, more than the 19 mV window, and turned the decision back (section 2.6). Without the clamps the idle sink's drain fell towards vss at every edge, and nbias dipped there by about 1.5 mV, 4 % of every copy's current (a transient of one mismatch sample at typ, 27 °C, 10 kHz); the dip with the clamps was not measured. The up and down currents come from different masters, and their mismatch cancels to first order in the period.

### 2.4 Filter

M1 and M2 are matched sg13_lv_nmos of 0.5 µm/0.5 µm, M1 a diode on isens and M2 the output on ibias with its gate on V_bias. M3 and M4 are sg13_hv_pmos of 0.8 µm/1 µm in one n-well tied to their common source, the follower node. M4's gate is on isens, and a follower loop (a sink of I_tune on M4's drain, an nMOS of 1 µm/1 µm that takes the rest of a 3·I_tune source) holds M4 at I_tune. M3 is a diode on V_bias, which a sink of I_tune discharges. The node equation is then C_bias·dV_bias/dt = I_tune·(exp((V_sens - V_bias)/(n·U_t)) - 1), the filter of "A Self-Biased PLL-Tuned AER Pixel for High-Speed Infrared Imagers" (section 2), with f_c = I_tune/(2π·n·U_t·C_bias). The V_bias node carries M2's gate, M3 and the sink's drain. Only the sink's current enters f_c, because at equilibrium M3 carries it and M3's conductance is I_tune/(n·U_t).

### 2.5 Device sizes

The device sizes and the reason for each are given in the following table. Every device whose drain or source touches a node below 10 nA is an sg13_hv device. M1 and M2 are the only thin-oxide devices, and their terminals sit on the µA path (isens, ibias, V_bias and vss), which a test holds.

| Device | Type | W/L (µm) | Reason |
|--------|------|----------|--------|
| master, matched copies, monitor | hv nMOS, hv pMOS | 2.5/15 | 37.5 µm², the copies' term of the mismatch estimate (section 3) |
| short copies | hv nMOS, hv pMOS | 0.5/3, widths ×4, ×3, ×2 and ×2.4 | the master's W/L, ratios that set no time constant (fast-master feeds, follower source, clamp bounds, replica feed) |
| short masters | hv nMOS, hv pMOS | 1/1 at 4·I_tune | small capacitance in the comparator and logic |
| V-to-I | hv pMOS | 1/2 | weak inversion at the locked currents |
| bound | hv pMOS | 0.3/50 | saturates at about ten times the largest locked I_tune with vctrl at 0 V |
| threshold unit | hv pMOS | 8/1.6 | weak inversion at the trip, 3.2 % of V_thvco's spread, gate share on vc matched to the V_bias share |
| steering switch and dump | hv pMOS, hv nMOS | 1/0.45 | the switched units' drains into the sense node or to vss |
| sense diode and its replica | hv nMOS | 0.3/3.6 | the gain of 6 to the short gain device by length, so that the decision node carries one narrow drain |
| gain device and its replica | hv nMOS | 0.3/0.6 | 1.9 fF on the decision node, against 9.7 fF for twelve copies of 0.3/0.45 |
| gain-stage master and source | hv pMOS | 0.3/0.45 and 1.2/0.45 | one length, so that the source holds its ratio to the master at every temperature (the former source, a 0.45 µm copy of the 1 µm fast master, carried 69·I_tune at 27 °C and 93·I_tune at -40 °C against 57.6 drawn) |
| inverters | hv | 0.3/0.45, starved at 16·I_tune | full swing, current bounded |
| ramp switches and clamps | hv | 0.3/3 | leakage onto vc below 1 % of the smallest I_tune |
| M1, M2 | lv nMOS | 0.5/0.5 | moderate inversion at 1 µA, 1.8 fF of gate on V_bias |
| M3, M4 | hv pMOS | 0.8/1 | weak inversion at I_tune, small capacitance on V_bias |
| follower | hv nMOS | 1/1 | holds M4 at I_tune |
| fast bias-line capacitors | hv | 5/5 | hold nfast and pfast through the VCO's edges |
| C_vco, C_bias | cap_cmim | 8.11/8.11 | the compact array's unit of 99.96 fF |

The master, the matched copies and the monitor (L = 15 µm) and the bound (L = 50 µm) are longer than the 10 µm up to which the kit states its sg13_hv models valid, so the core's simulated figures rest on the models beyond that range.

### 2.6 A decision held at its switching point: attempts

The plan ("QUARP Architecture", section 3) and design review R16 ask for a comparator whose decision starts at its gain stage's switching point, on a small node, because the former one lengthened the period by 5 % to 25 %. Five such comparators were drawn and run in this work, each as a tunepll_vco cell in place of the core's in the vco bench's cells (benches/study/comparator/attempt1.sp to attempt5.sp; the ramp, the units and the other cells are the core's at commit 6ab826b, ngspice on the bench deck at the named points). None came near the former comparator. A sixth line of attempts kept the former topology and shrank its decision node (attempt6a.sp to attempt6d.sp). It brought the lengthening at typ down to 2.4 % to 8.7 %, but each version failed somewhere else: extra fvco edges, a VCO that ran without fvco edges at fast, 85 °C, 2 kHz, or more than 100·I_tune at -40 °C. The last version, 6e, mends those failures, and the core now uses it (sections 2.2 and 2.3). It still lengthens the period beyond the 2 % line at most points, so row vco_delay stays a listed miss with its figures (section 5.2). The attempts and their figures are given in the following table.

| Attempt | Circuit | Figures (vco bench, lengthening of the period) | Why it failed |
|---------|---------|-----------------------------------------------|---------------|
| 1 | the units' drains on the decision node, a sink of 12·I_tune, a starved inverter held by a pMOS feedback device whose gate comes from a replica | no upper trip in the DC sweep at typ, 27 °C, 50 kHz or slow, -40 °C, 50 kHz; +55.2 % (typ, 27 °C, 2 kHz); no period at fast, 85 °C, 2 kHz | the units' current far from the trip passes the feedback device's saturation current, and the node runs to vdd |
| 2 | the core's gain stage with its output held from below by an nMOS follower and from above by a pMOS sink, both driven by the first inverter | +18.0 % (typ, 27 °C, 50 kHz), +17.3 % (typ, 27 °C, 2 kHz), +33.4 % (slow, -40 °C, 50 kHz), +15.7 % (fast, 85 °C, 50 kHz), no period (fast, 85 °C, 2 kHz) | the follower's gate reaches vdd before it holds the node: V_gs of an hv nMOS and V_sg of an hv pMOS, 4/0.45 µm, add to 1.06 V at 1 nA and 1.22 V at 20 nA (ss, -40 °C, simulated) |
| 3 | a ×1 copy of the units' current against 12·I_tune on a node held by a pMOS feedback device, its gate set from a replica of the inverter's switching point (the plan's first trial with a bias that follows I_tune) | no trip in the DC sweep at typ, 27 °C, 50 kHz; no period at typ, 27 °C, 2 kHz or fast, 85 °C, 2 kHz; +29.2 % (slow, -40 °C, 50 kHz) | the node is held on one side only; on the other it is clamped a few U_t off, and the VCO settled at a trip |
| 4 | a ×1 copy, limited to 24·I_tune, against 12·I_tune; the first inverter held by an nMOS and a pMOS feedback device, each biased from a replica I_f = 0.1·I_tune away from the switching point; three inverters of the same current density after it | no trip in the DC sweep at typ, 27 °C, 50 kHz or slow, -40 °C, 50 kHz; no figure at typ, 27 °C, 2 kHz (the run was stopped after 411 s); -13.2 % (fast, 85 °C, 2 kHz, the period short of the hand value); in a transient of its own at typ, 27 °C and 2.55 nA the period was 25.9 µs against 20 µs, with vc swinging 21 mV against a 16 mV window | the held node's output moves only U_t per decade of the excess; the second inverter's output still starts from a rail |
| 5 | the gain stage's output held by the second inverter's feedback pair, the third inverter a transconductor into a node held by the fourth; only every other node carries the signal, every node within about 0.1 V of the switching point | +29.8 % (typ, 27 °C, 2 kHz) with V_thvco at 13.9 mV, 14 % below the present comparator's; +36.6 % (slow, -40 °C, 50 kHz); the VCO stopped after its start at typ, 27 °C, 50 kHz; no trip in the DC sweep at fast, 85 °C, 2 kHz; operating points at some held vc values ended in "timestep too small" | a held node's lag C·U_t/I_f grows as the feedback current I_f is made small for gain |
| 6a | the core's comparator with one gain device of 0.3/0.45 µm on a sense diode of 0.3/5.4 µm (a gain of 12 by length, the decision node at 4.2 fF against 9.7 fF), its source a copy of its own pMOS master at the gain device's length | at all 45 points: 3.9 % to 8.7 % at typ, -5.6 % to +22.0 % over the corners, 32 to 74·I_tune; 6 extra fvco edges at fast, 27 °C, 10 and 50 kHz and at fs, 27 °C, 50 kHz | the short gain device's ratio to the long diode grows at the fast corner, the diode then carries little at the trip, and the sense node slows; fast, -40 °C lengthens by 18 % to 22 % and fast, 85 °C, 2 kHz by 20.5 % |
| 6b | 6a with the gain stage's source set by replicas of the sense diode and the gain device, so that the diode carries its design share at the trip | +2.4 % (typ, 27 °C, 50 kHz), +5.0 % (typ, 27 °C, 2 kHz), +5.2 % and +2.8 % (fast, -40 °C, 2 and 50 kHz), +5.5 % (slow, -40 °C, 2 kHz), +2.3 % (fast, 27 °C and fs, 27 °C, 50 kHz); no fvco edge at fast, 85 °C, 2 kHz, where the VCO ran three times too fast; 160 to 164·I_tune at fast, -40 °C | in a transient at fast, 85 °C, 2 kHz the first inverter's output fell only part of the way, the ramp-up clamp (driven by that output) turned on while the ramp-up switch (driven by the state) was still on, and vc lost 33 mV, more than its 19 mV window, through the two, which turned the decision back |
| 6c | 6b with the gain device and the diode of one length, a gain of 4 by width | +3.1 % (typ, 27 °C, 50 kHz), +7.2 % (typ, 27 °C, 2 kHz), +4.9 % to +7.5 % at fast, -40 °C and fast, 27 °C; the same failure at fast, 85 °C, 2 kHz; 172·I_tune at slow, -40 °C, 2 kHz | as 6b |
| 6d | 6b with each ramp clamp in series with a copy of 2·I_tune, so that a clamp on before its switch is off cannot discharge vc | -0.1 % at fast, 85 °C, 2 kHz, clean; +2.9 % and +6.8 % (typ, 27 °C, 50 and 2 kHz); 6 extra fvco edges at fs, 27 °C, 50 kHz; 162 to 165·I_tune at fast, -40 °C; at a decade beyond the reference f_vco off by +914 % (fast, 85 °C, 200 Hz) and +1870 % (fast, -40 °C, 500 kHz) | not run at every point; the edges at fs and the current at fast, -40 °C still miss, so it was not taken |
| 6e, taken | 6b with a sense diode of 0.3/3.6 µm and a gain device of 0.3/0.6 µm (a gain of about 6 by length, one length ratio for both replicas), I_R = 24·I_tune, the clamps of 6d, and fvco buffered from the state instead of its complement | as a scratch cell (the clamps' bounds 5/15 µm, at all 45 points): -3.1 % to +15.1 %, 2.6 % to 8.4 % at typ, 37 to 55·I_tune, 6 extra fvco edges at typ, 85 °C, 50 kHz, where the first inverter's output crossed three times at one trip before the state crossed once; with fvco from the state, at eight points, every edge clean and 2.0 % at typ, 27 °C, 50 kHz. The core's figures at every point are in section 5 | taken; still beyond the 2 % line at most points |

The analysis behind them is short. The units' current departs from the reference at the relative rate 1/τ, τ = n_t·U_t·C_vc/I_tune, which the weak-inversion gm/I of any input device fixes. A node that integrates that current from a rail follows the plan's square-root law. Holding a node at its switching point takes feedback in both directions, because the sign of the not-yet current alternates with the ramp. A source-follower hold in both directions needs V_gs + V_sg below 1.2 V at the hold current, which the kit's hv devices miss at ss, -40 °C (1.22 V at 20 nA). A hold by feedback devices biased from replicas fits (their gates at 0.08 V to 0.99 V, typ, 27 °C), but the held node's transimpedance is high only while the excess stays below the feedback current I_f, and its lag C·U_t/I_f is then about 1 % of the half period at I_f = 0.3·I_tune for 2 fF, which is the whole 2 % line before the logic. Within M ≤ 100 none of attempts 1 to 5 beat the former comparator's 9.5 % at typ, 27 °C, 50 kHz. Attempt 6 shows where the former comparator's time went instead: its decision node was large (9.7 fF, mostly the twelve gain copies' drains and the wide source), its diode's share at the trip depended on the copies' ratio, and its clamps could discharge vc. A node of 1.9 fF, a source that follows the gain device and bounded clamps take typ, 27 °C, 50 kHz to about 2 %; the square-root law still rules the rest, because the node still starts its glide from a rail.

## 3. Matching

### 3.1 Hand estimate

In weak inversion a device's current error is its threshold error over n·U_t, beside the kit's mobility and width terms. quarp/analysis/mismatch.py reads the kit's Pelgrom coefficients from its ngspice mismatch files (4.5 mV·µm for sg13_hv_pmos and 7 mV·µm for sg13_hv_nmos, 1 %·µm for a cap_cmim unit), and `python -m quarp.tunepll.matching` applies them to the core's sizes. The spread of f_c/f_tune has three independent parts.

- V_thvco. The rising trip sees the sum of the 1 + Y units and the falling trip that of the 1 + 1/X units. With X = 1 and Y = 2 the two lasting units enter the logarithm with weights 1/3 - 1/2 and the switched one with 1/3, so V_thvco's relative spread is sqrt(1/6)/ln 1.5 = 1.007 times that of one unit.
- Copies. f_c follows the filter's sink, and f_vco the mean of the two ramp currents, the up current reaching the ramp through the pMOS feed and the pMOS master. The nMOS master is common to all of them and cancels. The sink enters with weight 1 and each of the four devices of the ramp with weight 1/2.
- C_vco/C_bias. One unit of C_bias against fifteen of C_vco gives sqrt(1 + 1/15) times the unit's 0.123 %.

The estimate is given in the following table, from `python -m quarp.tunepll.matching` with and without `--n-nmos 1.38 --n-pmos 1.55` on the sizes of commit 66a628c, which have not changed since, once at the low end of the kit's slope factors (1.33 for sg13_hv_nmos, 1.49 for sg13_hv_pmos), where a threshold step moves the current most, and once at the slope factors that the kit's model gives at the typical point (1.38 for the nMOS copies at 510 pA, and 1.54 to 1.57 for the pMOS units and copies, taken as 1.55).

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

`make tunepll-mc` at commit 16a8728 ran the openloop and comparator benches on 40 fixed-seed samples at typ, 27 °C and 10 kHz, with `signoff sim`, and recorded each sample in tests/cases/tunepll_mc_openloop.txt and tests/cases/tunepll_mc_comparator.txt. Every sample gave its figures. The spreads are given in the following table beside the hand estimate at the typical slope factors, with the former comparator's run (commit 4fd60ba) beside them.

| Figure | Mean | 1σ/mean | Former comparator | Hand estimate | Limit |
|--------|------|---------|-------------------|---------------|-------|
| f_c/f_vco, f_c by the step (row openloop_ratio_sigma) | 2.104 | 6.55 % | 4.59 % | 5.21 % | 8 %, target 6 % |
| f_c/f_vco, f_c by .ac | 2.127 | 6.65 % | 4.82 % | 5.21 % | |
| the step ratio over 1 + the sample's lengthening, from the record | 1.957 | 5.72 % | 4.90 % | 5.21 % | |
| V_thvco (comparator bench) | 16.14 mV | 2.94 % | 3.39 % | 3.17 % | about 3.5 % |

The histogram of the step ratio is shown below, with row 2's band dotted. doc/tunepll_mc.png is drawn from the record by `python -m quarp.tunepll.montecarlo histogram`.

![f_c/f_vco over 40 mismatch samples](tunepll_mc.png)

The ratio spreads by 6.55 %, within row 3's 8 % but above the 6 % target (the stretch row openloop_ratio_sigma_target, which `signoff run` prints as missed; a stretch row takes no pending row), where the former comparator gave 4.59 %. The comparator's lengthening of the period varies from -3.9 % to +32.0 % over the samples (mean 7.6 %, σ 6.4 % of the period), as widely as the former one's 1.0 % to 31.6 %. It now follows V_thvco's window less (a correlation of -0.35 with the ratio taken without it, against -0.69), so less of V_thvco's spread cancels. The likely cause is the new gain stage's small devices. The gain device and its replica are 0.3/0.6 µm each, and their mismatch sets the diode's share at the trip and with it the sense node's speed; the samples were not taken apart device by device. Larger gain devices would put more drain on the decision node. The mean of 2.104 lies 8.7 % above 1.936, and 3 of the 40 samples by the step (4 by .ac) lie above row 2's band, against 7 (10) before. The tests hold the record's V_thvco spread to the hand estimate within a factor of 1.5 and to `signoff sim`'s own σ within 2 %.

## 4. Open-loop benches

A fixed vctrl would give I_tune spans of more than three decades over the corners, so every bench forces I_tune with a bench current into nbias, with vctrl at vdd and the V-to-I off. Each bench first measures C_vco at its corner by .ac, then V_thvco by a DC sweep of vc in both directions at a first I_tune, sets I_tune = 2·V_thvco·C_vco·f_ref, and measures V_thvco again at that current. The I_tune of every point is printed. vc is held by a bench resistor of 1 Ω for the DC and .ac analyses, above the comparator's window so that the comparator has one state, and by a bench switch that opens 1 µs into each transient run in which the VCO runs. Held by the switch alone through the sweeps, vc lost the rising branch at the falling trip in the vco bench (fast, 2 kHz, 27 °C), and two cold slow points found no trip at all. Each bench sets ngspice's fallback pseudo-transient to 10 ms. Its default of 2 ns ended with pbias near vdd and V_bias near 0 V wherever Newton's method missed the operating point, which cost the filter bench its corner at slow, 50 kHz, -40 °C. Newton's method still misses the first point of one analysis in 7 of the 163 runs of the sign-off at commit 4f11e19 (openloop at fs 2 kHz and 10 kHz -40 °C and slow 10 kHz -40 °C, comparator at fast 2 kHz 85 °C, vco at typ 2 kHz -40 °C, vtoi at typ and slow 27 °C), a comparator with hysteresis at pA currents solved from nothing, and `signoff run` notes it. The 10 ms of the fallback is more than thirty time constants of the slowest bias line at 65 pA, and the figures of those runs lie in line with their neighbours in the tables of section 5. The benches run on the schematic with `[spice] options = "abstol=1e-15 reltol=1e-4"` and a largest time step of a thousandth of the period.

The openloop bench measures the signed systematic terms of the ratio at every point. The share of C_vco on vc is the capacitance on vc beyond the array's own C_vco, taken just below and just above the window (the two half periods), with the array's wiring of 9.405 fF as a bench capacitor. The share of C_bias on V_bias is taken with a probe current at a hundred times f_c, with the array's wiring of 0.691 fF as a bench capacitor. Both wiring figures come from `make caparray-wiring`. The period lengthening is I_tune/(2·V_thvco·C_vc) over f_vco, less one. The slope-factor term is n_t/n - 1, with n_t of a replica unit at the rising trip and n of a replica of M3 at I_tune. The bench prints their signed sum (terms_pct) beside the ratio's own error against (1/π)(C_vco/C_bias)·ln 1.5 of its arrays (ratio_err_pct).

The figures below come from `signoff sim` of each bench at every corner, at -40, 27 and 85 °C and at 2, 10 and 50 kHz, at commit 26ee043, as `make tunepll-corners` runs it, and `python -m quarp.tunepll.report` made the tables. `signoff run signoff/tunepll.toml` runs the openloop and comparator benches at all 45 points, the V-to-I bench at all 15 and the vco and filter benches at typ, each against a row of the configuration, and the openloop bench's 40 mismatch samples at typ, 27 °C, 10 kHz.

## 5. Results

### 5.1 Comparator

V_thvco follows n_t·U_t·ln((1+Y)/(1+1/X)) within -5.5 % to +0.7 % at every point (`signoff sim` of the comparator bench at commit 840249b), where n_t is the slope factor of one threshold unit at the trip, taken from the kit's model by the bench (row comparator_vthvco, ±5 %). One point of 45 lies outside the row: slow, 2 kHz, 85 °C at -5.5 % (19.1 mV against 20.2 mV), a listed miss; the next lowest is -2.2 %, and the former comparator gave -2.3 % to +1.0 %. n_t lies from 1.49 to 1.62. The sweep's step of 0.1 mV is 0.6 % of V_thvco. I_tune spans 65 pA to 3.3 nA.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | n_t | Lower trip (V) | Upper trip (V) | V_thvco (mV) | Against hand (%) |
|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 71.95 | 1.505 | 0.6680 | 0.6801 | 12.10 | -1.286 |
| typ | 2 | 27 | 95.96 | 1.550 | 0.7897 | 0.8060 | 16.20 | -0.3176 |
| typ | 2 | 85 | 120.0 | 1.603 | 0.9067 | 0.9266 | 19.90 | -0.8124 |
| typ | 10 | -40 | 359.8 | 1.502 | 0.6206 | 0.6328 | 12.20 | -0.2917 |
| typ | 10 | 27 | 479.8 | 1.542 | 0.7271 | 0.7432 | 16.10 | -0.4146 |
| typ | 10 | 85 | 599.9 | 1.587 | 0.8301 | 0.8498 | 19.79 | -0.3330 |
| typ | 50 | -40 | 1949 | 1.524 | 0.5707 | 0.5833 | 12.50 | 0.6899 |
| typ | 50 | 27 | 2549 | 1.560 | 0.6623 | 0.6786 | 16.40 | 0.2410 |
| typ | 50 | 85 | 2999 | 1.600 | 0.7534 | 0.7734 | 20.00 | -0.1177 |
| slow | 2 | -40 | 85.64 | 1.518 | 0.6079 | 0.6202 | 12.30 | -0.5156 |
| slow | 2 | 27 | 105.4 | 1.562 | 0.7331 | 0.7494 | 16.30 | -0.5204 |
| slow | 2 | 85 | 131.8 | 1.615 | 0.8507 | 0.8698 | 19.10 | -5.476 |
| slow | 10 | -40 | 395.3 | 1.517 | 0.5627 | 0.5750 | 12.30 | -0.4822 |
| slow | 10 | 27 | 560.1 | 1.556 | 0.6682 | 0.6845 | 16.30 | -0.1324 |
| slow | 10 | 85 | 659.1 | 1.601 | 0.7741 | 0.7940 | 19.90 | -0.6723 |
| slow | 50 | -40 | 2141 | 1.546 | 0.5139 | 0.5264 | 12.60 | 0.02204 |
| slow | 50 | 27 | 2800 | 1.581 | 0.6059 | 0.6226 | 16.60 | 0.08442 |
| slow | 50 | 85 | 3295 | 1.620 | 0.6977 | 0.7180 | 20.30 | 0.1086 |
| fast | 2 | -40 | 64.85 | 1.491 | 0.7248 | 0.7369 | 12.00 | -1.232 |
| fast | 2 | 27 | 86.49 | 1.537 | 0.8462 | 0.8621 | 15.90 | -1.345 |
| fast | 2 | 85 | 102.7 | 1.592 | 0.9650 | 0.9846 | 19.50 | -2.151 |
| fast | 10 | -40 | 324.2 | 1.487 | 0.6774 | 0.6895 | 12.00 | -0.9622 |
| fast | 10 | 27 | 405.4 | 1.528 | 0.7862 | 0.8022 | 16.00 | -0.1304 |
| fast | 10 | 85 | 540.7 | 1.574 | 0.8862 | 0.9058 | 19.50 | -0.9824 |
| fast | 50 | -40 | 1621 | 1.502 | 0.6299 | 0.6421 | 12.20 | -0.2585 |
| fast | 50 | 27 | 2162 | 1.539 | 0.7208 | 0.7369 | 16.10 | -0.2444 |
| fast | 50 | 85 | 2703 | 1.581 | 0.8094 | 0.8290 | 19.70 | -0.4173 |
| sf | 2 | -40 | 71.95 | 1.498 | 0.6952 | 0.7073 | 12.10 | -0.8370 |
| sf | 2 | 27 | 95.96 | 1.543 | 0.8163 | 0.8323 | 16.00 | -1.111 |
| sf | 2 | 85 | 114.0 | 1.598 | 0.9349 | 0.9548 | 19.90 | -0.4753 |
| sf | 10 | -40 | 359.8 | 1.495 | 0.6478 | 0.6600 | 12.20 | 0.1940 |
| sf | 10 | 27 | 479.8 | 1.534 | 0.7537 | 0.7695 | 15.90 | -1.192 |
| sf | 10 | 85 | 599.9 | 1.580 | 0.8560 | 0.8758 | 19.70 | -0.3719 |
| sf | 50 | -40 | 1949 | 1.515 | 0.5979 | 0.6103 | 12.40 | 0.5018 |
| sf | 50 | 27 | 2399 | 1.550 | 0.6911 | 0.7074 | 16.30 | 0.2987 |
| sf | 50 | 85 | 2999 | 1.591 | 0.7793 | 0.7994 | 20.00 | 0.4290 |
| fs | 2 | -40 | 71.95 | 1.512 | 0.6405 | 0.6526 | 12.10 | -1.730 |
| fs | 2 | 27 | 95.96 | 1.556 | 0.7631 | 0.7793 | 16.20 | -0.7487 |
| fs | 2 | 85 | 132.0 | 1.608 | 0.8761 | 0.8960 | 19.80 | -1.623 |
| fs | 10 | -40 | 359.8 | 1.509 | 0.5931 | 0.6054 | 12.20 | -0.7805 |
| fs | 10 | 27 | 509.8 | 1.549 | 0.6983 | 0.7144 | 16.10 | -0.8840 |
| fs | 10 | 85 | 599.9 | 1.594 | 0.8041 | 0.8238 | 19.80 | -0.7462 |
| fs | 50 | -40 | 1799 | 1.531 | 0.5460 | 0.5585 | 12.50 | 0.2290 |
| fs | 50 | 27 | 2399 | 1.567 | 0.6381 | 0.6545 | 16.50 | 0.3543 |
| fs | 50 | 85 | 3149 | 1.611 | 0.7250 | 0.7452 | 20.20 | 0.2291 |

### 5.2 VCO

f_vco falls short of the hand value I_tune/(2·V_thvco·C_vc), with C_vc the capacitance on vc (the array and the units' gates), by -0.4 % to +13.3 %, and by 2.3 % to 9.2 % at typ (`signoff sim` of the vco bench at commit 840249b, 45 points, all measured), against -4.5 % to +25.3 % and 5.2 % to 16.0 % for the former comparator. The decision node still glides from its rail on a current that grows with the ramp, only on a node of 1.9 fF instead of 9.7 fF. All 9 typ points stay above the 2 % line (row vco_delay, a listed miss), and 33 of 45 points lie above the plan's 4 % for every corner; the largest are at -40 °C and at the slow and sf corners. A decade beyond each reference the error moves by -6 % to +8 % at a tenth of the 2 kHz current, by -7 % to +1 % at ten times the 10 kHz current and by -23 % to -14 % at ten times the 50 kHz current.

With nominal devices, fvco gives one rising edge per VCO period at every point: the bench counts fvco's rising edges over the six periods it times and subtracts six (row vco_edges, 0 at all 45 points). Under mismatch the comparator can decide twice at one trip, and fvco then carries a second short pulse in every period. The bench also takes the mean supply current of the comparator and logic over the same six periods: the VCO cell's supply less the ramp's copy of I_tune, and the bias cell's less its pMOS master's, so that the fast masters count as the comparator's. In units of I_tune it reads 37 to 55 at every point (row comparator_current, M ≤ 100, met), where the former comparator read 60 to 183. The gain stage's source now copies a master of its own length, so its ratio holds over temperature (section 2.5).

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | C on vc (fF) | f_vco (Hz) | Period lengthening (%) | f_vco a decade beyond (Hz) | Its error (%) | Extra fvco edges | Comparator and logic (I_tune) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 76.59 | 1570 | 1831 | 9.226 | 180.0 | -1.686 | 0 | 43.77 |
| typ | 2 | 27 | 102.4 | 1591 | 1876 | 6.617 | 186.8 | -0.4038 | 0 | 46.12 |
| typ | 2 | 85 | 129.1 | 1622 | 1923 | 4.027 | 193.2 | 0.4643 | 0 | 49.22 |
| typ | 10 | -40 | 382.9 | 1570 | 9174 | 8.997 | 9.027e+04 | -1.606 | 0 | 42.33 |
| typ | 10 | 27 | 512.2 | 1591 | 9562 | 4.580 | 9.265e+04 | -3.104 | 0 | 44.38 |
| typ | 10 | 85 | 642.3 | 1622 | 9558 | 4.628 | 9.416e+04 | -1.479 | 0 | 46.62 |
| typ | 50 | -40 | 1946 | 1570 | 4.715e+04 | 6.053 | 3.784e+05 | -19.74 | 0 | 41.42 |
| typ | 50 | 27 | 2625 | 1591 | 4.862e+04 | 2.837 | 3.908e+05 | -19.63 | 0 | 43.67 |
| typ | 50 | 85 | 3260 | 1622 | 4.886e+04 | 2.342 | 3.936e+05 | -19.45 | 0 | 45.95 |
| slow | 2 | -40 | 84.26 | 1713 | 1810 | 10.50 | 180.0 | -0.5697 | 0 | 43.44 |
| slow | 2 | 27 | 112.4 | 1724 | 1887 | 5.994 | 183.3 | -2.875 | 0 | 45.04 |
| slow | 2 | 85 | 139.7 | 1747 | 1877 | 6.531 | 187.9 | 0.08025 | 0 | 47.52 |
| slow | 10 | -40 | 421.3 | 1713 | 8917 | 12.14 | 8.269e+04 | -7.267 | 0 | 41.77 |
| slow | 10 | 27 | 561.9 | 1724 | 9514 | 5.114 | 8.948e+04 | -5.939 | 0 | 42.98 |
| slow | 10 | 85 | 698.6 | 1747 | 9610 | 4.062 | 9.232e+04 | -3.936 | 0 | 44.80 |
| slow | 50 | -40 | 2175 | 1713 | 4.414e+04 | 13.28 | 3.503e+05 | -20.65 | 0 | 39.61 |
| slow | 50 | 27 | 2879 | 1724 | 4.747e+04 | 5.339 | 3.664e+05 | -22.81 | 0 | 41.38 |
| slow | 50 | 85 | 3563 | 1747 | 4.854e+04 | 2.997 | 3.746e+05 | -22.84 | 0 | 43.31 |
| fast | 2 | -40 | 68.70 | 1431 | 1811 | 10.42 | 177.6 | -1.962 | 0 | 46.54 |
| fast | 2 | 27 | 98.33 | 1463 | 2008 | -0.3786 | 189.3 | -5.709 | 0 | 48.20 |
| fast | 2 | 85 | 116.5 | 1501 | 1934 | 3.416 | 209.4 | 8.261 | 0 | 52.34 |
| fast | 10 | -40 | 343.5 | 1431 | 9118 | 9.676 | 9.224e+04 | 1.160 | 0 | 45.32 |
| fast | 10 | 27 | 465.3 | 1463 | 9480 | 5.484 | 9.396e+04 | -0.8863 | 0 | 46.87 |
| fast | 10 | 85 | 585.2 | 1501 | 9719 | 2.890 | 9.432e+04 | -2.952 | 0 | 49.41 |
| fast | 50 | -40 | 1746 | 1431 | 4.678e+04 | 6.879 | 4.035e+05 | -13.75 | 0 | 45.63 |
| fast | 50 | 27 | 2371 | 1463 | 4.858e+04 | 2.933 | 4.072e+05 | -16.16 | 0 | 47.28 |
| fast | 50 | 85 | 2971 | 1501 | 4.845e+04 | 3.196 | 4.088e+05 | -15.63 | 0 | 49.39 |
| sf | 2 | -40 | 76.15 | 1573 | 1781 | 12.31 | 175.1 | -1.652 | 0 | 38.74 |
| sf | 2 | 27 | 103.1 | 1601 | 1848 | 8.194 | 184.8 | -0.05223 | 0 | 41.60 |
| sf | 2 | 85 | 129.7 | 1638 | 1913 | 4.546 | 193.5 | 1.129 | 0 | 44.89 |
| sf | 10 | -40 | 380.7 | 1573 | 8939 | 11.87 | 8.856e+04 | -0.9257 | 0 | 37.67 |
| sf | 10 | 27 | 515.5 | 1601 | 9448 | 5.848 | 9.247e+04 | -2.125 | 0 | 40.22 |
| sf | 10 | 85 | 645.4 | 1638 | 9466 | 5.641 | 9.358e+04 | -1.137 | 0 | 42.65 |
| sf | 50 | -40 | 1951 | 1573 | 4.636e+04 | 7.840 | 3.827e+05 | -17.46 | 0 | 36.90 |
| sf | 50 | 27 | 2610 | 1601 | 4.769e+04 | 4.835 | 3.917e+05 | -17.88 | 0 | 39.68 |
| sf | 50 | 85 | 3276 | 1638 | 4.846e+04 | 3.175 | 3.978e+05 | -17.91 | 0 | 42.06 |
| fs | 2 | -40 | 76.48 | 1567 | 1842 | 8.560 | 181.1 | -1.697 | 0 | 50.97 |
| fs | 2 | 27 | 101.8 | 1581 | 1887 | 5.971 | 187.7 | -0.5746 | 0 | 52.12 |
| fs | 2 | 85 | 127.2 | 1606 | 1907 | 4.873 | 193.1 | 1.250 | 0 | 54.89 |
| fs | 10 | -40 | 382.4 | 1567 | 9266 | 7.927 | 9.052e+04 | -2.299 | 0 | 49.01 |
| fs | 10 | 27 | 512.3 | 1581 | 9649 | 3.641 | 9.298e+04 | -3.637 | 0 | 49.85 |
| fs | 10 | 85 | 635.8 | 1606 | 9567 | 4.531 | 9.373e+04 | -2.025 | 0 | 51.75 |
| fs | 50 | -40 | 1959 | 1567 | 4.768e+04 | 4.867 | 3.754e+05 | -21.26 | 0 | 47.83 |
| fs | 50 | 27 | 2593 | 1581 | 4.835e+04 | 3.405 | 3.836e+05 | -20.67 | 0 | 48.92 |
| fs | 50 | 85 | 3245 | 1606 | 4.896e+04 | 2.124 | 3.889e+05 | -20.57 | 0 | 50.81 |

### 5.3 Filter

At typ, f_c by .ac lies within -3.3 % to -2.2 % of I_tune/(2π·n·U_t·C_bias) (row filter_fc, ±10 %, at typ), where n is the slope factor of a replica of M3 at I_tune and C_bias the unit at that corner. The hand value leaves out the device capacitance on V_bias, about 5 % of C_bias (section 5.4). Over the other corners it lies within -3.7 % to -2.0 %, except four points at -40 °C: slow, 2 kHz at -14.0 %, fs, 10 kHz at -5.7 %, slow, 10 kHz at -5.1 % and fs, 2 kHz at +4.6 % (`signoff sim` at commit 840249b). At slow, 2 kHz the bench read n = 1.39 for M3's replica against 1.52 with the former comparator, and f_c by .ac fell 5.7 %, more than the 2.4 % lower I_tune explains. The filter's circuit did not change, so the figure moved with the operating point that the bench solves with the new comparator in the core; the cause was not found, and it stands as a listed miss (quarp:miss:filter_cold). The step gives f_c 3.6 % below to 3.1 % above the .ac figure.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | n of M3 | C_bias (fF) | Hand f_c (Hz) | f_c by .ac (Hz) | f_c by step (Hz) | .ac against hand (%) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 76.59 | 1.509 | 99.93 | 4024 | 3898 | 3886 | -3.130 |
| typ | 2 | 27 | 102.4 | 1.554 | 99.96 | 4057 | 3944 | 3911 | -2.783 |
| typ | 2 | 85 | 129.1 | 1.607 | 99.98 | 4144 | 4053 | 4003 | -2.199 |
| typ | 10 | -40 | 382.9 | 1.507 | 99.93 | 2.014e+04 | 1.948e+04 | 1.939e+04 | -3.284 |
| typ | 10 | 27 | 512.2 | 1.547 | 99.96 | 2.039e+04 | 1.980e+04 | 1.961e+04 | -2.895 |
| typ | 10 | 85 | 642.3 | 1.592 | 99.98 | 2.081e+04 | 2.027e+04 | 2.000e+04 | -2.605 |
| typ | 50 | -40 | 1946 | 1.533 | 99.93 | 1.006e+05 | 9.741e+04 | 9.667e+04 | -3.195 |
| typ | 50 | 27 | 2625 | 1.569 | 99.96 | 1.030e+05 | 1.002e+05 | 9.886e+04 | -2.774 |
| typ | 50 | 85 | 3260 | 1.609 | 99.98 | 1.045e+05 | 1.019e+05 | 1.003e+05 | -2.518 |
| slow | 2 | -40 | 82.21 | 1.393 | 109.8 | 4257 | 3659 | 3773 | -14.04 |
| slow | 2 | 27 | 112.4 | 1.567 | 109.8 | 4018 | 3917 | 3884 | -2.518 |
| slow | 2 | 85 | 139.7 | 1.620 | 109.8 | 4050 | 3963 | 3917 | -2.138 |
| slow | 10 | -40 | 421.3 | 1.498 | 109.8 | 2.029e+04 | 1.926e+04 | 1.931e+04 | -5.106 |
| slow | 10 | 27 | 561.9 | 1.561 | 109.8 | 2.018e+04 | 1.966e+04 | 1.947e+04 | -2.540 |
| slow | 10 | 85 | 698.6 | 1.605 | 109.8 | 2.043e+04 | 1.996e+04 | 1.972e+04 | -2.294 |
| slow | 50 | -40 | 2158 | 1.548 | 109.8 | 1.006e+05 | 9.737e+04 | 9.673e+04 | -3.171 |
| slow | 50 | 27 | 2879 | 1.587 | 109.8 | 1.016e+05 | 9.919e+04 | 9.797e+04 | -2.375 |
| slow | 50 | 85 | 3563 | 1.628 | 109.8 | 1.028e+05 | 1.006e+05 | 9.898e+04 | -2.142 |
| fast | 2 | -40 | 68.70 | 1.496 | 90.07 | 4040 | 3904 | 3891 | -3.377 |
| fast | 2 | 27 | 87.79 | 1.542 | 90.09 | 3889 | 3774 | 3741 | -2.966 |
| fast | 2 | 85 | 126.0 | 1.591 | 90.11 | 4533 | 4442 | 4387 | -1.992 |
| fast | 10 | -40 | 346.4 | 1.493 | 90.07 | 2.041e+04 | 1.965e+04 | 1.957e+04 | -3.736 |
| fast | 10 | 27 | 465.3 | 1.533 | 90.09 | 2.074e+04 | 2.005e+04 | 1.986e+04 | -3.306 |
| fast | 10 | 85 | 585.2 | 1.578 | 90.11 | 2.122e+04 | 2.060e+04 | 2.033e+04 | -2.910 |
| fast | 50 | -40 | 1746 | 1.514 | 90.07 | 1.014e+05 | 9.768e+04 | 9.695e+04 | -3.704 |
| fast | 50 | 27 | 2371 | 1.550 | 90.09 | 1.045e+05 | 1.011e+05 | 9.982e+04 | -3.240 |
| fast | 50 | 85 | 2971 | 1.591 | 90.11 | 1.069e+05 | 1.037e+05 | 1.020e+05 | -2.958 |
| sf | 2 | -40 | 76.15 | 1.502 | 99.93 | 4018 | 3889 | 3878 | -3.212 |
| sf | 2 | 27 | 103.1 | 1.548 | 99.96 | 4102 | 3984 | 3955 | -2.869 |
| sf | 2 | 85 | 137.6 | 1.599 | 99.98 | 4439 | 4343 | 4294 | -2.157 |
| sf | 10 | -40 | 380.7 | 1.500 | 99.93 | 2.012e+04 | 1.945e+04 | 1.936e+04 | -3.333 |
| sf | 10 | 27 | 515.5 | 1.540 | 99.96 | 2.061e+04 | 2.000e+04 | 1.982e+04 | -2.946 |
| sf | 10 | 85 | 645.4 | 1.585 | 99.98 | 2.100e+04 | 2.045e+04 | 2.020e+04 | -2.619 |
| sf | 50 | -40 | 1951 | 1.526 | 99.93 | 1.014e+05 | 9.811e+04 | 9.743e+04 | -3.219 |
| sf | 50 | 27 | 2610 | 1.561 | 99.96 | 1.029e+05 | 1.000e+05 | 9.882e+04 | -2.806 |
| sf | 50 | 85 | 3275 | 1.601 | 99.98 | 1.055e+05 | 1.028e+05 | 1.012e+05 | -2.554 |
| fs | 2 | -40 | 76.48 | 1.635 | 99.93 | 3708 | 3880 | 3741 | 4.638 |
| fs | 2 | 27 | 101.8 | 1.561 | 99.96 | 4015 | 3908 | 3870 | -2.669 |
| fs | 2 | 85 | 127.2 | 1.614 | 99.98 | 4066 | 3977 | 3926 | -2.188 |
| fs | 10 | -40 | 382.4 | 1.487 | 99.93 | 2.038e+04 | 1.923e+04 | 1.928e+04 | -5.683 |
| fs | 10 | 27 | 509.1 | 1.554 | 99.96 | 2.017e+04 | 1.960e+04 | 1.939e+04 | -2.852 |
| fs | 10 | 85 | 635.8 | 1.599 | 99.98 | 2.051e+04 | 1.998e+04 | 1.970e+04 | -2.562 |
| fs | 50 | -40 | 1959 | 1.545 | 99.93 | 1.005e+05 | 9.758e+04 | 9.665e+04 | -2.915 |
| fs | 50 | 27 | 2593 | 1.576 | 99.96 | 1.013e+05 | 9.852e+04 | 9.718e+04 | -2.741 |
| fs | 50 | 85 | 3245 | 1.616 | 99.98 | 1.035e+05 | 1.010e+05 | 9.927e+04 | -2.492 |

### 5.4 Open-loop ratio, supply current and V_bias load

The open-loop ratio f_c/f_vco is given against the band of row 2, 1.5488 to 2.3232 (`signoff sim` of the openloop bench at commit e35bd13, 45 points, all measured). By .ac it lies from 2.037 to 2.225, and by the step from 2.009 to 2.206, so every point lies in the band by either measure (rows openloop_ratio_ac and openloop_ratio_step, met). The former comparator put 2 of 45 points above the band (slow 50 kHz -40 °C and fast 2 kHz 27 °C, 2.432 and 2.348 by .ac), and the first core 8 of 30. The f_c of the step is taken with vc held, and f_vco with the VCO running.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | f_vco (Hz) | f_c .ac (Hz) | f_c step (Hz) | Ratio .ac | Ratio step | I_dd (µA) | In band |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 76.42 | 1811 | 3863 | 3851 | 2.134 | 2.127 | 0.004404 | yes |
| typ | 2 | 27 | 103.0 | 1875 | 3941 | 3908 | 2.102 | 2.085 | 0.006078 | yes |
| typ | 2 | 85 | 129.3 | 1892 | 4031 | 3983 | 2.131 | 2.105 | 0.008406 | yes |
| typ | 10 | -40 | 385.2 | 9173 | 1.947e+04 | 1.937e+04 | 2.122 | 2.111 | 0.02133 | yes |
| typ | 10 | 27 | 512.0 | 9496 | 1.966e+04 | 1.948e+04 | 2.070 | 2.051 | 0.02925 | yes |
| typ | 10 | 85 | 642.8 | 9497 | 2.015e+04 | 1.989e+04 | 2.122 | 2.095 | 0.03852 | yes |
| typ | 50 | -40 | 1958 | 4.714e+04 | 9.733e+04 | 9.659e+04 | 2.065 | 2.049 | 0.1055 | yes |
| typ | 50 | 27 | 2624 | 4.832e+04 | 9.947e+04 | 9.820e+04 | 2.058 | 2.032 | 0.1470 | yes |
| typ | 50 | 85 | 3279 | 4.880e+04 | 1.018e+05 | 1.002e+05 | 2.085 | 2.053 | 0.1930 | yes |
| slow | 2 | -40 | 85.42 | 1821 | 3909 | 3893 | 2.146 | 2.137 | 0.004893 | yes |
| slow | 2 | 27 | 113.7 | 1898 | 3938 | 3905 | 2.075 | 2.058 | 0.006636 | yes |
| slow | 2 | 85 | 140.5 | 1876 | 3960 | 3912 | 2.111 | 2.084 | 0.008594 | yes |
| slow | 10 | -40 | 427.1 | 8979 | 1.955e+04 | 1.946e+04 | 2.177 | 2.168 | 0.02385 | yes |
| slow | 10 | 27 | 565.0 | 9511 | 1.965e+04 | 1.948e+04 | 2.066 | 2.048 | 0.03191 | yes |
| slow | 10 | 85 | 698.9 | 9559 | 1.985e+04 | 1.961e+04 | 2.076 | 2.051 | 0.04059 | yes |
| slow | 50 | -40 | 2170 | 4.380e+04 | 9.745e+04 | 9.663e+04 | 2.225 | 2.206 | 0.1153 | yes |
| slow | 50 | 27 | 2894 | 4.745e+04 | 9.911e+04 | 9.787e+04 | 2.089 | 2.062 | 0.1572 | yes |
| slow | 50 | 85 | 3582 | 4.853e+04 | 1.005e+05 | 9.887e+04 | 2.071 | 2.037 | 0.2009 | yes |
| fast | 2 | -40 | 69.16 | 1807 | 3901 | 3885 | 2.159 | 2.150 | 0.004132 | yes |
| fast | 2 | 27 | 94.25 | 1902 | 4022 | 3990 | 2.115 | 2.098 | 0.005719 | yes |
| fast | 2 | 85 | 108.1 | 1769 | 3786 | 3736 | 2.140 | 2.112 | 0.007189 | yes |
| fast | 10 | -40 | 348.7 | 9186 | 1.963e+04 | 1.955e+04 | 2.137 | 2.128 | 0.02030 | yes |
| fast | 10 | 27 | 471.2 | 9533 | 2.016e+04 | 1.997e+04 | 2.114 | 2.095 | 0.02786 | yes |
| fast | 10 | 85 | 588.9 | 9692 | 2.058e+04 | 2.031e+04 | 2.123 | 2.096 | 0.03662 | yes |
| fast | 50 | -40 | 1758 | 4.688e+04 | 9.758e+04 | 9.687e+04 | 2.082 | 2.067 | 0.1021 | yes |
| fast | 50 | 27 | 2385 | 4.854e+04 | 1.010e+05 | 9.971e+04 | 2.080 | 2.054 | 0.1419 | yes |
| fast | 50 | 85 | 3004 | 4.865e+04 | 1.041e+05 | 1.023e+05 | 2.139 | 2.103 | 0.1865 | yes |
| sf | 2 | -40 | 77.24 | 1791 | 3919 | 3903 | 2.188 | 2.179 | 0.004003 | yes |
| sf | 2 | 27 | 103.1 | 1836 | 3956 | 3926 | 2.155 | 2.139 | 0.005609 | yes |
| sf | 2 | 85 | 130.5 | 1886 | 4091 | 4044 | 2.169 | 2.144 | 0.007872 | yes |
| sf | 10 | -40 | 383.0 | 8938 | 1.944e+04 | 1.937e+04 | 2.175 | 2.167 | 0.01937 | yes |
| sf | 10 | 27 | 515.3 | 9386 | 1.986e+04 | 1.968e+04 | 2.116 | 2.097 | 0.02721 | yes |
| sf | 10 | 85 | 648.9 | 9456 | 2.043e+04 | 2.018e+04 | 2.160 | 2.134 | 0.03573 | yes |
| sf | 50 | -40 | 1947 | 4.600e+04 | 9.725e+04 | 9.655e+04 | 2.114 | 2.099 | 0.09621 | yes |
| sf | 50 | 27 | 2625 | 4.769e+04 | 9.995e+04 | 9.872e+04 | 2.096 | 2.070 | 0.1363 | yes |
| sf | 50 | 85 | 3295 | 4.842e+04 | 1.027e+05 | 1.011e+05 | 2.121 | 2.088 | 0.1801 | yes |
| fs | 2 | -40 | 76.31 | 1822 | 3845 | 3826 | 2.111 | 2.100 | 0.004948 | yes |
| fs | 2 | 27 | 103.1 | 1898 | 3929 | 3892 | 2.070 | 2.051 | 0.006718 | yes |
| fs | 2 | 85 | 128.0 | 1904 | 3974 | 3923 | 2.087 | 2.060 | 0.008737 | yes |
| fs | 10 | -40 | 384.7 | 9260 | 1.936e+04 | 1.926e+04 | 2.091 | 2.079 | 0.02396 | yes |
| fs | 10 | 27 | 515.3 | 9642 | 1.970e+04 | 1.951e+04 | 2.043 | 2.024 | 0.03233 | yes |
| fs | 10 | 85 | 640.0 | 9568 | 1.998e+04 | 1.971e+04 | 2.088 | 2.060 | 0.04147 | yes |
| fs | 50 | -40 | 1971 | 4.769e+04 | 9.750e+04 | 9.667e+04 | 2.044 | 2.027 | 0.1198 | yes |
| fs | 50 | 27 | 2624 | 4.862e+04 | 9.902e+04 | 9.767e+04 | 2.037 | 2.009 | 0.1612 | yes |
| fs | 50 | 85 | 3264 | 4.893e+04 | 1.008e+05 | 9.917e+04 | 2.061 | 2.027 | 0.2081 | yes |

The core draws 0.004 µA to 0.21 µA from vdd with I_sens at 1 µA, 0.10 µA to 0.21 µA at 50 kHz, the forced I_tune counted as if the V-to-I drew it; the former comparator's core drew up to 0.33 µA. Row openloop_idd holds it at 0.6 µA at every point, which leaves the phase detector, the charge pump and the V-to-I 0.4 µA of row 4. The capacitance on V_bias other than C_bias (M2's gate, M3, the sink's drain and the array's 0.691 fF of wiring) is 4.7 % to 5.9 % of C_bias, within the 6 % line of design review R2 and R10.

### 5.5 Systematic terms

The signed terms of section 4 are given at every point in the following table. The share of C_vco on vc (4.5 % to 6.8 %) and the share of C_bias on V_bias (4.7 % to 5.9 %) track each other over corners and temperatures, and their gap stays within -0.24 % to +0.95 % (row openloop_share_gap, ±1 %, met with little room at fast, 50 kHz, 85 °C). The comparator's lengthening of the period (3.2 % to 18.8 %) is the largest term, and it takes the signed sum from 2.1 % to 19.1 %, above the ±10 % target at 9 of 45 points (row openloop_terms, a listed miss), where the former comparator left 35 of 45 above it. The slope factors of the units and of M3 differ by -0.8 % to -0.2 % at most points, but by -7.6 % and -6.6 % at fs and slow, 2 kHz, -40 °C, where the bench read n of M3's replica as 1.63 and 1.62; the filter bench read 1.39 at slow, 2 kHz, -40 °C, so that reading is not to be trusted there (quarp:miss:filter_cold). The sum explains the ratio's own error to within -0.1 % to +2.7 % at 42 points; the three others are those two cold points (+7.8 % and +6.9 %) and fast, 2 kHz, 85 °C (-8.5 %).

| Corner | f_ref (kHz) | T (degC) | vc share (%) | V_bias share (%) | Gap (%) | Lengthening (%) | n_t/n - 1 (%) | Sum (%) | Ratio error (%) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | -40 | 5.037 | 5.217 | -0.1803 | 10.76 | -0.3108 | 10.27 | 10.21 |
| typ | 2 | 27 | 5.282 | 5.217 | 0.06505 | 8.135 | -0.3384 | 7.862 | 8.590 |
| typ | 2 | 85 | 5.555 | 5.261 | 0.2937 | 8.939 | -0.2900 | 8.943 | 10.05 |
| typ | 10 | -40 | 5.189 | 5.213 | -0.02353 | 9.156 | -0.3165 | 8.816 | 9.618 |
| typ | 10 | 27 | 5.368 | 5.210 | 0.1581 | 6.662 | -0.3304 | 6.490 | 6.931 |
| typ | 10 | 85 | 5.685 | 5.249 | 0.4364 | 8.386 | -0.3310 | 8.492 | 9.594 |
| typ | 50 | -40 | 5.617 | 5.214 | 0.4024 | 5.768 | -0.6640 | 5.506 | 6.643 |
| typ | 50 | 27 | 5.755 | 5.207 | 0.5479 | 4.414 | -0.5202 | 4.442 | 6.324 |
| typ | 50 | 85 | 5.976 | 5.241 | 0.7351 | 5.169 | -0.4095 | 5.495 | 7.717 |
| slow | 2 | -40 | 4.520 | 4.731 | -0.2107 | 9.854 | -6.581 | 3.062 | 10.87 |
| slow | 2 | 27 | 4.657 | 4.726 | -0.06918 | 5.944 | -0.3324 | 5.542 | 7.185 |
| slow | 2 | 85 | 4.937 | 4.766 | 0.1708 | 8.244 | -0.3593 | 8.056 | 9.014 |
| slow | 10 | -40 | 4.638 | 4.723 | -0.08501 | 11.29 | -1.474 | 9.729 | 12.44 |
| slow | 10 | 27 | 4.784 | 4.720 | 0.06377 | 5.572 | -0.2666 | 5.370 | 6.721 |
| slow | 10 | 85 | 4.995 | 4.756 | 0.2391 | 6.187 | -0.2884 | 6.138 | 7.243 |
| slow | 50 | -40 | 5.129 | 4.724 | 0.4047 | 13.55 | -0.5282 | 13.43 | 14.93 |
| slow | 50 | 27 | 5.212 | 4.718 | 0.4936 | 5.364 | -0.2633 | 5.594 | 7.888 |
| slow | 50 | 85 | 5.320 | 4.749 | 0.5708 | 4.260 | -0.3188 | 4.512 | 6.947 |
| fast | 2 | -40 | 5.676 | 5.830 | -0.1545 | 11.69 | -0.3062 | 11.23 | 11.51 |
| fast | 2 | 27 | 6.044 | 5.826 | 0.2176 | 8.068 | -0.3322 | 7.953 | 9.228 |
| fast | 2 | 85 | 6.287 | 5.874 | 0.4131 | 18.83 | -0.1614 | 19.08 | 10.54 |
| fast | 10 | -40 | 5.856 | 5.825 | 0.03040 | 9.669 | -0.3657 | 9.334 | 10.38 |
| fast | 10 | 27 | 6.186 | 5.817 | 0.3685 | 7.659 | -0.3621 | 7.666 | 9.210 |
| fast | 10 | 85 | 6.468 | 5.859 | 0.6095 | 8.268 | -0.3162 | 8.561 | 9.687 |
| fast | 50 | -40 | 6.246 | 5.824 | 0.4218 | 7.061 | -0.7436 | 6.739 | 7.531 |
| fast | 50 | 27 | 6.466 | 5.813 | 0.6535 | 5.449 | -0.5960 | 5.506 | 7.432 |
| fast | 50 | 85 | 6.800 | 5.850 | 0.9503 | 7.501 | -0.4827 | 7.969 | 10.49 |
| sf | 2 | -40 | 5.074 | 5.207 | -0.1329 | 12.20 | -0.2863 | 11.78 | 13.01 |
| sf | 2 | 27 | 5.375 | 5.211 | 0.1644 | 11.05 | -0.3296 | 10.89 | 11.32 |
| sf | 2 | 85 | 5.615 | 5.256 | 0.3587 | 10.27 | -0.2326 | 10.40 | 12.02 |
| sf | 10 | -40 | 5.245 | 5.204 | 0.04085 | 12.25 | -0.3387 | 11.95 | 12.33 |
| sf | 10 | 27 | 5.473 | 5.203 | 0.2705 | 8.497 | -0.3403 | 8.428 | 9.322 |
| sf | 10 | 85 | 5.775 | 5.243 | 0.5324 | 9.833 | -0.3167 | 10.05 | 11.58 |
| sf | 50 | -40 | 5.638 | 5.205 | 0.4335 | 8.638 | -0.7682 | 8.303 | 9.206 |
| sf | 50 | 27 | 5.810 | 5.200 | 0.6103 | 6.424 | -0.5907 | 6.443 | 8.258 |
| sf | 50 | 85 | 6.087 | 5.235 | 0.8518 | 6.924 | -0.4758 | 7.300 | 9.559 |
| fs | 2 | -40 | 4.997 | 5.234 | -0.2367 | 9.983 | -7.599 | 2.147 | 9.029 |
| fs | 2 | 27 | 5.186 | 5.228 | -0.04133 | 6.277 | -0.3369 | 5.899 | 6.942 |
| fs | 2 | 85 | 5.491 | 5.269 | 0.2223 | 7.267 | -0.3383 | 7.151 | 7.777 |
| fs | 10 | -40 | 5.131 | 5.227 | -0.09624 | 8.045 | -1.725 | 6.223 | 7.994 |
| fs | 10 | 27 | 5.292 | 5.221 | 0.07105 | 4.487 | -0.2974 | 4.260 | 5.556 |
| fs | 10 | 85 | 5.581 | 5.257 | 0.3237 | 6.660 | -0.3090 | 6.675 | 7.880 |
| fs | 50 | -40 | 5.623 | 5.227 | 0.3961 | 4.395 | -0.6465 | 4.144 | 5.597 |
| fs | 50 | 27 | 5.729 | 5.217 | 0.5126 | 3.172 | -0.4302 | 3.254 | 5.193 |
| fs | 50 | 85 | 5.882 | 5.249 | 0.6331 | 3.990 | -0.3315 | 4.292 | 6.474 |

### 5.6 V-to-I

With vctrl at 0 V the bound gives 23.5 nA to 40.6 nA, 7.4 to 23.8 times the locked I_tune at 50 kHz of the plan's slope factor (row vtoi_cold, 3 to 30). At the 2 kHz current the V-to-I is in weak inversion (n_i 1.52 to 1.68). At the 50 kHz current the bound's resistance degenerates it, and n_i reads 2.2 to 3.2, so K_I there is smaller by up to half. That is a listed miss for the charge-pump work.

| Corner | f_ref (kHz) | T (degC) | Cold-start I_tune (nA) | Over the 50 kHz I_tune | vctrl at 2 kHz (V) | n_i at 2 kHz | vctrl at 50 kHz (V) | n_i at 50 kHz |
|---|---|---|---|---|---|---|---|---|
| typ | - | -40 | 32.27 | 17.05 | 0.6665 | 1.544 | 0.5543 | 2.365 |
| typ | - | 27 | 29.69 | 12.18 | 0.7901 | 1.595 | 0.6378 | 2.611 |
| typ | - | 85 | 28.73 | 9.877 | 0.9105 | 1.657 | 0.7194 | 2.838 |
| slow | - | -40 | 25.00 | 12.02 | 0.6125 | 1.567 | 0.4952 | 2.634 |
| slow | - | 27 | 23.72 | 8.858 | 0.7366 | 1.620 | 0.5767 | 2.929 |
| slow | - | 85 | 23.52 | 7.358 | 0.8574 | 1.681 | 0.6565 | 3.194 |
| fast | - | -40 | 40.60 | 23.80 | 0.7204 | 1.522 | 0.6123 | 2.163 |
| fast | - | 27 | 36.44 | 16.59 | 0.8436 | 1.574 | 0.6973 | 2.369 |
| fast | - | 85 | 34.57 | 13.19 | 0.9638 | 1.635 | 0.7806 | 2.562 |
| sf | - | -40 | 36.24 | 19.15 | 0.6919 | 1.534 | 0.5811 | 2.299 |
| sf | - | 27 | 32.92 | 13.51 | 0.8147 | 1.586 | 0.6645 | 2.535 |
| sf | - | 85 | 31.53 | 10.84 | 0.9346 | 1.647 | 0.7460 | 2.754 |
| fs | - | -40 | 28.50 | 15.06 | 0.6411 | 1.552 | 0.5272 | 2.441 |
| fs | - | 27 | 26.60 | 10.92 | 0.7654 | 1.606 | 0.6108 | 2.699 |
| fs | - | 85 | 26.04 | 8.953 | 0.8865 | 1.667 | 0.6925 | 2.933 |

### 5.7 Between the table's points

The openloop and comparator benches were also run at 5 kHz and 25 kHz, at 0 °C and 55 °C, at typ, slow and fast (`signoff sim` with the benches and core of commit 16a8728), to see that the core holds between the table's points as well as at them. Every run gave its figures. V_thvco lies within -1.1 % to +0.2 % of its hand value. The ratio lies from 2.056 to 2.124 by .ac and from 2.038 to 2.096 by the step, every point in the band, where the former comparator put one point (fast, 5 kHz, 55 °C, 2.327 by .ac) just above it. The lengthening reads 4.6 % to 8.5 % and the signed sum of the terms 4.7 % to 8.6 %, within ±10 % at all twelve points.

| Corner | f_ref (kHz) | T (degC) | I_tune (pA) | Ratio .ac | Ratio step | Gap (%) | Lengthening (%) | Sum (%) | I_dd (µA) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 5 | 0 | 230.3 | 2.067 | 2.053 | -0.001790 | 6.093 | 5.775 | 0.01319 |
| typ | 5 | 55 | 291.9 | 2.107 | 2.084 | 0.2474 | 6.262 | 6.170 | 0.01721 |
| typ | 25 | 0 | 1159 | 2.056 | 2.038 | 0.2827 | 4.894 | 4.820 | 0.06448 |
| typ | 25 | 55 | 1443 | 2.072 | 2.047 | 0.4415 | 5.521 | 5.620 | 0.08275 |
| slow | 5 | 0 | 253.9 | 2.071 | 2.055 | -0.06315 | 5.893 | 5.531 | 0.01441 |
| slow | 5 | 55 | 313.8 | 2.072 | 2.051 | 0.06435 | 6.225 | 5.967 | 0.01824 |
| slow | 25 | 0 | 1278 | 2.097 | 2.079 | 0.2301 | 6.694 | 6.682 | 0.06959 |
| slow | 25 | 55 | 1587 | 2.066 | 2.040 | 0.3342 | 4.608 | 4.731 | 0.08869 |
| fast | 5 | 0 | 208.8 | 2.103 | 2.086 | 0.1401 | 8.179 | 8.001 | 0.01227 |
| fast | 5 | 55 | 262.2 | 2.117 | 2.095 | 0.4123 | 8.499 | 8.558 | 0.01602 |
| fast | 25 | 0 | 1051 | 2.072 | 2.055 | 0.3582 | 6.017 | 5.904 | 0.06104 |
| fast | 25 | 55 | 1318 | 2.123 | 2.096 | 0.6624 | 7.981 | 8.228 | 0.07900 |

## 6. Hand comparisons

tests/test_tunepll.py holds V_thvco, f_vco and f_c at typ, 27 °C, 50 kHz to the hand analysis of quarp/analysis/pll.py, and the openloop bench's terms to their definitions, from the record of `make tunepll-record` (tests/cases/tunepll_typ.txt, whose first line names the commit it ran at). The bench prints the slope factors n_t of a threshold unit at the trip and n of M3 at I_tune, taken from the kit's models at those points. The comparisons are listed in the following table.

| Figure | Measured | Hand or second run | Tolerance | Catches |
|--------|----------|--------------------|-----------|---------|
| V_thvco | 16.40 mV | n_t·U_t·ln 1.5 = 16.36 mV (n_t = 1.560) | ±5 % | X and Y swapped (-29 %), half the hysteresis |
| f_vco | 48.0 kHz | I_tune/(2·n_t·U_t·ln 1.5·C_vc) = 50.4 kHz | ±5 % | X and Y swapped (+41 %), a factor of 2, a reversed ramp (no oscillation) |
| f_c (.ac) | 100.1 kHz | I_tune/(2π·n·U_t·C_bias) = 103.0 kHz (n = 1.569) | ±10 % | a factor of 2 |
| ratio's reference | 2.0840/(1 + 7.65 %) = 1.936 | (15/π)·ln 1.5 = 1.936 | ±0.2 % | a factor of 2, the wrong capacitor ratio |
| signed sum of the terms | 5.75 % | ratio error 7.65 % | ±3 % | a share or the lengthening missing or of the wrong sign |
| period lengthening | 5.72 % (openloop bench) | 4.14 % (vco bench) | ±1.5 % | a factor of 2, a swapped sense; fails now, a listed miss (quarp:miss:delay_benches) |
| comparator and logic | 56.7·I_tune (vco bench) | 63.0·I_tune (openloop bench's supply less 6·I_tune) | ±10 % | a factor of 2; fails now, a listed miss (quarp:miss:comparator_current_benches) |

The figures are those of the record at commit 4a30a67 (the same open-loop figures as at f6faff4), which holds the loop's changes to the VCO (section 9.6); the record of 057faba, before them, read 48.6 kHz, 2.84 % and 4.41 %, and 43.7·I_tune against 50.0·I_tune. The VCO's tolerance is two-sided, ±5 %, because the comparator's delay at this point is small (4.1 % in the vco bench). The two cases that fail with the present comparator stay in as listed misses: the two benches' lengthening differs by 1.58 points, so a small lengthening and twice it are not told apart within 1.5 points, and the comparator's current reads 10.0 % apart in the two benches, just past the 10 %, for a reason not found.

The comparator's delay was compared once with the plan's law, t_d/(T/2) = sqrt(2·ΔV·C_d/(G·k·n_t·U_t·C_vc))/ln 1.5, with the period longer by 2·t_d/(T/2), for the former and the present comparator at typ, 27 °C, 50 kHz. The decision node carries C_d = 9.73 fF in the former and 1.89 fF in the present one (an .ac probe of that node with the units' steering held and vc at the upper trip, a scratch deck and not a bench). It sits near 0.585 V at the trip, so ΔV is about 0.6 V from either rail. With G·k = 144 in both (12 copies and 12·I_tune before, a gain of about 6 by length and 24·I_tune now), n_t = 1.55 and C_vc = 1583 fF and 1591 fF, the law gives 17.6 % and 7.8 %, against 9.5 % and 2.8 % measured by the vco bench: 1.85 and 2.7 times too much. The law takes the node from its rail, but the gain stage leaves the rail before the trip, and the present comparator's clamps stop the ramp one inverter before the switches. The comparison does not catch a factor of 2 and stays a listed miss (quarp:miss:delay_law).

tests/test_tunepll_edges.py runs the vco bench's own lines that count fvco's edges on made-up waveforms: six clean periods give 0, a 200 ns glitch +1, a lost edge -1, pulses outside the six periods 0, a dead fvco -6, and a deck without fvco no figure.

## 7. Run time

The openloop bench times its transient run of the running core with ngspice's `rusage` (benches/trantime.py). With the former comparator, at the twelve points of section 5.7 (twelve runs sharing eight cores, the benches of commit 5b91f9d), the run took 2.3 s to 3.7 s of CPU per reference cycle, or 2.6 s to 4.2 s per VCO cycle, at 1.1 ms to 1.7 ms per time point and a largest step of a thousandth of the period. The present comparator's runs below take about 4 s per reference cycle at that step. The time per cycle does not depend on f_ref, because the time step follows the period. One trial with a largest step of a fiftieth of the period (former comparator, typ, 27 °C, 50 kHz, at commit 5f1e8bc) ran 902 points instead of 17,211, but the VCO no longer gave the periods that the bench measures, so a coarser step is not a free saving.

The openloop bench was run with a largest step of T_ref/100 as well as its own T_ref/1000, on copies of its run folder (the core of commit 840249b, the bench's fallback pseudo-transient starting at 10 µs, typ, 27 °C, four runs sharing eight cores); the results are given in the following table, with the former comparator's runs (the cells of commit 6ab826b) below them.

| Comparator | f_ref | Largest step | f_vco (Hz) | f_c/f_vco by the step | CPU per reference cycle | CPU of the whole deck |
|------------|-------|--------------|------------|-----------------------|-------------------------|-----------------------|
| present | 2 kHz | T_ref/1000 | 1874.8 | 2.0846 | 4.10 s | 41.9 s |
| present | 2 kHz | T_ref/100 | 1883.3 (+0.45 %) | 2.0724 (-0.59 %) | 2.31 s | 19.4 s |
| present | 50 kHz | T_ref/1000 | 48,322 | 2.0321 | 3.98 s | 41.5 s |
| present | 50 kHz | T_ref/100 | 48,559 (+0.49 %) | 2.0239 (-0.40 %) | 1.10 s | 19.3 s |
| former | 2 kHz | T_ref/1000 | 1746.9 | 2.2416 | 2.84 s | 32.0 s |
| former | 2 kHz | T_ref/100 | 1745.5 (-0.08 %) | 2.2402 (-0.06 %) | 1.32 s | 21.9 s |
| former | 50 kHz | T_ref/1000 | 45,713 | 2.1263 | 2.84 s | 31.7 s |
| former | 50 kHz | T_ref/100 | 45,979 (+0.58 %) | 2.1147 (-0.55 %) | 1.91 s | 21.8 s |

With the present comparator the coarse step moves f_vco by about 0.5 % at both references, beyond the 0.2 % asked, and costs 1.1 s to 2.3 s of CPU per reference cycle, beyond 1 s, so the bench keeps T_ref/1000 (quarp:miss:bench_timestep). At T_ref/1000 the present comparator costs more per cycle than the former, 4.0 s against 2.8 s, because its faster edges take more time points. No run of either step stopped.

The plan's CI budget ("QUARP Architecture", section 5) holds CI at 4 h of CPU, about 40 min on eight cores. Worked out again from the present comparator's runs, at 4.1 s per reference cycle (T_ref/1000) and at 2.3 s (T_ref/100, if a lock bench held its period at that step), for a lock run that ends 12 cycles after lock (about 40 cycles) and swap-fault runs that end at cycle 5 with the VCO at ten times its locked frequency, it comes to the following table.

| Item | Runs | CPU each, T_ref/1000 | CPU each, T_ref/100 | CPU in all, T_ref/1000 | CPU in all, T_ref/100 |
|------|------|----------------------|---------------------|------------------------|-----------------------|
| lock deck, 5 corners × 3 temperatures × 2 references, 40 cycles | 30 | 164 s | 92 s | 82 min | 46 min |
| Monte Carlo of row 3, 40 samples | 40 | 164 s | 92 s | 109 min | 61 min |
| C_vco-cut fault, row fc_ratio | 30 | 164 s | 92 s | 82 min | 46 min |
| UP/DN-swap fault, 5 cycles at ten VCO cycles each | 30 | 205 s | 116 s | 103 min | 58 min |
| open-loop benches of this core, as signed off (`signoff run` at 4f11e19, former comparator) | 163 | | | 67 min | 67 min |
| DRC, LVS, extraction, build, unit tests | | | | 30 min | 30 min |
| total | | | | 473 min, 59 min on eight cores | 308 min, 39 min on eight cores |

Either way the total passes the plan's 4 h of CPU, so design review R7 still stands and the budget stays a listed miss (quarp:miss:ci_budget). The lock-type runs, 5,500 reference cycles in all, may take the 143 min that the open-loop benches and the rest leave, so the lock bench must cost at most about 1.6 s per cycle, and its own timed run must confirm it.

## 8. Open points

- The comparator's lengthening of the period (2.3 % to 9.2 % at typ, up to 13.3 % over the corners) is still the largest systematic term and beyond the 2 % line at every typ point (row vco_delay). Its decision node still starts from a rail; a node held at its switching point, which five attempts here did not reach, remains the way to the 2 % line.
- The running VCO's operating point in the openloop bench is found only by ngspice's fallback pseudo-transient at some points, and whether it is found depends on that fallback's first step, which the bench now sets to 20 µs with its reason in a comment (quarp:miss:op_fallback). A form of the comparator whose operating point Newton's method finds from the bench's start is still to be drawn.
- At four points at -40 °C the filter bench's f_c moved with the new comparator, though the filter did not change (section 5.3).
- The matched copies put 0.30 pF on nbias (an .ac probe of the three cells at typ, 27 °C and 510 pA, not a bench of the configuration), which the V-to-I charges in the closed loop. Its time constant n·U_t·C/I_tune is (n/n_t)·C/(2·ln 1.5·C_vco), about 0.2 of a reference period at every f_ref, because both scale with I_tune. The loop analysis of the charge-pump work must carry that pole in the integral path.
- M2's drain sits at 0.6 V and M1's at its gate voltage, so I_bias/I_sens is 1.18 at DC. The ratio f_c/f_tune does not depend on it, but the integrator sees the gain.
- The closed loop is built on the schematic, but its lock bench costs 6 s to 7 s of CPU a reference cycle at Gear's method and a charge tolerance of 1e-15 C and runs by hand only, at typ, 27 °C (section 9). At ngspice's default tolerances the free-running core itself stops within 4 to 28 periods (section 9.7). The layout is not built, and every row that needs it stays open.

## 9. Closed loop

### 9.1 Circuits and sizes

The loop cell, tunepll_loop, holds the phase detector, the aid, the charge pump and the buffer that holds the pump's off side; tunepll_cloop holds C_loop, seven cap_cmim units of the compact array's size from vctrl to vss. The proportional path is in tunepll_vco. Every device whose drain or source touches vctrl is an hv device (test_pump_switches_are_held_length_and_thick_oxide).

| Part | Circuit | Sizes |
|------|---------|-------|
| phase detector | tri-state: one flip-flop of D = 1 per input, each a master set while its clock is low and cleared by reset, and an output set on the clock's rise from the master and held until reset; reset = UP·DN through one NAND | static CMOS gates of sg13_hv devices of 0.3 µm/0.45 µm, each side of each gate starved by a copy of 16·I_tune from the loop's own starve masters (1 µm/1 µm diodes at 4·I_tune, with 5 µm/5 µm gate capacitors) |
| fvco input | one inverter on fvco, then a second, whose output clocks every gate | as above |
| aid | a flip-flop clocked by fvco takes DN as it was before the edge, and UP clears it; while it is set, DN's pump carries nine times its current | as above; aid source 8 units against the pump's 1 |
| charge pump | I_tune/16 from one unit copying a diode of 16 units, in each direction; each current is steered into vctrl or into the buffer's output, and a half-length dummy on vctrl, driven by the switch's complement, takes back the channel charge | units 0.5 µm/3 µm; diodes fed by matched copies (2.5 µm/15 µm) of I_tune; switches 0.3 µm/4.4 µm, the held length of the C_unit study at 100 fF; dummies 0.3 µm/2.2 µm |
| buffer | a five-transistor amplifier in unity gain, nMOS pair on a tail of two SHORT units | pair 2 µm/1 µm, mirror 1 µm/2 µm |
| proportional path | the ramp copies hang from diodes of their own (pvco, nvco), each fed by a matched copy of I_tune; during UP each diode carries 0.4·I_tune more, during DN 0.4·I_tune less, by copies steered between the diode and the far rail | 2 units copying a diode of 5 units (0.5 µm/3 µm), switches 0.3 µm/3 µm |
| fvco buffer | the VCO's two output inverters draw from starve masters of their own | 1 µm/1 µm diodes at 4·I_tune, 5 µm/5 µm capacitors |

Three of these choices came from failed runs at typ, 27 °C, with vctrl held so that I_tune was 2.5 nA (benches/lock.sp with its control cut to one transient, cells of the commits before eb79eea, run by hand):

- Proportional currents switched onto the ramp nodes themselves made the comparator chatter at a trip while DN was high: the state switched several times at one vc, and the loop settled with I_tune at about 40 % of its open-loop value. Through the ramp diodes the change reaches vc within about a tenth of the period and the comparator sees only a ramp of another slope.
- With the detector attached to fvco, the state switched twice or three times a half period: the VCO read 87 kHz with the detector's gates starved from the comparator's pfast and nfast, 134 kHz with the gates on starve masters of their own, and 90 kHz with one gate on fvco and its buffered copy clocking the rest, where the same netlist without the detector's fvco input read 45.8 kHz. Only starve masters of their own for the VCO's fvco buffer, which had drawn from pfast and nfast while it drove the detector, brought it back to 45.8 kHz with the detector attached. The detector keeps the other two changes.
- The copies of SHORT geometry carry 1.6 times the matched copy (tt, 27 °C, an operating point of the bias cell at 2.6 nA), so the pump and the proportional path take their ratios between devices of one geometry, fed by matched copies.

### 9.2 Gains

| Figure | Value | Source |
|--------|-------|--------|
| k_i | 1/16 | pump unit over its diode |
| k_p | 0.315 | the vco bench with UP held: f_vco 63.1 kHz against 48.0 kHz (typ, 27 °C, 50 kHz, cells of eb79eea, run by hand); 0.4 by the ratio of units, less through the ramp diodes |
| K_I, lead side | 0.109 at 2 kHz, 0.107 at 50 kHz | 2·ln 1.5·(n_t/n_i)·k_i·C_vco/C_loop, n_t = 1.56 (comparator record at 057faba), n_i = 1.56 and 1.59 (vtoi bench at eb79eea) |
| aid | 8 | DN's pump carries 9·I_tune/16 while the aid's flip-flop is set |

The per-cycle acquisition model of quarp/analysis (acquisition()), driven by the V-to-I's locked vctrl, n_i and bound of the vtoi bench, gives 26 cycles at 2 kHz and 32 at 50 kHz with these gains, and 47 at 50 kHz without the aid.

### 9.3 Lock bench

benches/lock.sp follows the plan's section 2. The control sets vdd's dc value to 0 V for the transient's operating point, so every node starts at 0 V, and ramps vdd in 1 µs; fref's first rising edge, cycle 1, comes at T_ref/2, with edges of T_ref/100. It runs in segments of one reference cycle and, at each, finds fvco's rising edge nearest the reference edge, its phase and the VCO period before it, and prints them as a line `edge k phase period itune state`. An XSPICE ripple counter counts fvco's edges for the early end after 50 VCO periods. Cycle n is the lock cycle when, at ten consecutive reference edges from n, the VCO period is within ±0.5 % of T_ref and the phase of fvco's edge moves by less than 0.5 % of T_ref from one edge to the next; a constant phase offset is allowed. Lock, the I_sens step at cycle n + 10, the end one cycle later, f_tune, the supply current, the ripple over windows of T_ref/100 (from the exact charge of i(itune)) and the .ac at vctrl held by a bench source follow the plan's definitions. The largest step is T_ref/100, with Gear's method and a charge tolerance of 1e-15 C: with the trapezoidal rule and the default 1e-14 C, ngspice stopped with "timestep too small" at the VCO's first edges at the cold-start current, at largest steps from 20 ns to 500 ns. Runs at ngspice's default tolerances were tried again in this work and still stop (section 9.7). A bench parameter qleak, 0 C unless set, takes that charge from vctrl in each reference cycle as a steady current, for the phase offset's test (section 9.10).

For the .ac point the bench holds vctrl at its mean over the lock window, the ramp node vc at vdd (above its upper trip) and the detector's outputs up, upb, dn and dnb off, each through a bench resistor altered from 1e15 Ω to 1 Ω, and fref stays at its dc value of 0 V. A free relaxation VCO has no operating point, and the detector's flip-flops have two states each. Where Newton's method finds no point, ngspice's pseudo-transient takes the sources at time 0, so the bench flattens vdd's ramp at vdd and moves the I_sens step out first, and it prints no fc_ratio_ac from a point that is not at vdd. Newton's method, gmin stepping and source stepping missed the point in every run of this work, so the point comes from the pseudo-transient. Its step and length follow T_ref, as the transient's largest step does: T_ref/25 and 20·T_ref, where a fixed step of 20 µs missed the point at typ, 27 °C, 50 kHz. In a deck of the held block alone (the cells of 81b79f3, vctrl held at 0.787 V, 0.72 V and 0.657 V for 2, 10 and 50 kHz, the first and last typ, 27 °C's locked values, at each corner and temperature, the configuration's tolerances, run by hand), T_ref/25 found the point at 29 of the 45 points and 20 µs at 12 of the first 27 points run, where T_ref/25 found 20; at typ, 27 °C, T_ref/25 found it at all three, with I_tune at 108.0 pA, 0.56 nA and 2.713 nA. The missed points are mostly at -40 °C and at 2 kHz. The vctrl of those points is not their locked value, so the sweep shows how often the pseudo-transient stops, not which lock runs lose their .ac figure.

tests/test_tunepll_lock.py runs the bench on a made-up block (tests/cases/lock_stub.sp): periods 0.4 % off lock and 0.6 % off do not, on both sides; a lag and a lead of 20 % give phase_offset_pct of +20 and -20; f_tune, the step's and the .ac's f_c of a one-pole filter, the supply current and the .ac operating point against their hand values; a 2 ns spike of 100 pA gives about 1 % of ripple; a VCO at three times fref ends at cycle 30, one whose vctrl stays at 0 V ends after 50 periods, and no fvco never locks. A second made-up block (tests/cases/lock_stub_relaxation.sp) runs a free relaxation VCO, a ramp on a node vc between two trips and a latch: with the holds its .ac figure comes within 1 % of 1.936 at vdd, and without the vc hold op fails and the bench gives no .ac figure.

The bench is not in `signoff run`: at 6 s to 15 s of CPU a reference cycle (section 9.7), its 30 points, the 40 samples of row 3 and the two faults' runs would take about 13 h of CPU. signoff/tunepll_loop.toml gives it to `signoff sim`, and `make tunepll-lock` runs it at the points given.

### 9.4 Results

Only typ, 27 °C was run at both references, through `make tunepll-record` (records in tests/cases/lock_typ_2k.txt and lock_typ_50k.txt). The records at commit e70a7f9 hold the loop cell with the pump's units, the aid's idle current to vss and the C-element reset (section 9.8); those at 4a30a67 hold the loop cell of 81b79f3. The other 28 points of rows 1, 2, 4 and 5 were not run, and each row stays open in signoff/pending. The CPU time depends on the machine's load: both records ran beside other simulations.

| Figure | 2 kHz, e70a7f9 | 50 kHz, e70a7f9 | 2 kHz, 4a30a67 | 50 kHz, 4a30a67 | Limit |
|--------|----------------|-----------------|----------------|-----------------|-------|
| lock_cycles | 39 | 32 | 44 | 36 | at most 60 (stretch 30) |
| fc_ratio (step) | 2.136 | 2.099 | 2.015 | 2.052 | 1.5488 to 2.3232 |
| fc_ratio_ac | no figure: the .ac operating point is not found | 2.076 | 2.081 | 2.065 | 1.5488 to 2.3232 |
| .ac operating point | not found | I_tune 0.30 % below its transient mean | I_tune 0.03 % below | I_tune 0.29 % below | |
| idd_ua | 0.0086 | 0.207 | 0.0084 | 0.204 | at most 1.0 |
| ripple_pct | 0.94 | 0.65 | 1.42 | 0.42 | at most 5 |
| phase_offset_pct | 0.15 | -0.40 | 3.95 | 0.70 | |
| ftune_hz | 1999.0 | 49,960 | 1996.3 | 50,028 | |
| I_tune at lock | 109.9 pA | 2.730 nA | 108.0 pA | 2.719 nA | |
| transient CPU | 615 s, 50 cycles | 509 s, 43 cycles | 586 s, 55 cycles | 464 s, 47 cycles | 0.7 s a cycle |
| time points a cycle | 1,528 | 1,453 | 1,517 | 1,352 | |

The time points a cycle at 4a30a67 are those of the same cells' runs at 164e141 (section 9.7); the records do not keep them. With 177 loop devices against 148, the new cell takes 0.7 % and 7.5 % more points a cycle, and 12.3 s and 11.8 s of CPU a cycle in these runs against 10.7 s and 9.9 s, a rise that the device count and the load share. The static phase offset fell from 3.95 % to 0.15 % at 2 kHz, as the balanced pump should give; the .ac point at 2 kHz, found at 4a30a67, was not found on the new cell (quarp:miss:lock_ac).

The following figure shows I_tune and the phase of fvco's edge against reference cycles from cold start in both runs; `python -m quarp.tunepll.lockplot "2 kHz=tests/cases/lock_typ_2k.txt" "50 kHz=tests/cases/lock_typ_50k.txt" -o doc/tunepll_lock.png` draws it.

![I_tune and phase error from cold start](tunepll_lock.png)

The records of make tunepll-record at 1a84a5f, with the buffer's capacitor and the lock bench's gmin of 1e-15 S, give at 2 kHz and 50 kHz: lock_cycles 38 and 32, fc_ratio 2.142 and 2.098, fc_ratio_ac 2.114 and 2.081 (the .ac point is found at both), phase_offset_pct +0.13 and -0.40, idd_ua 0.0086 and 0.2067, ripple_pct 1.02 and 0.65, I_tune 109.9 pA and 2.730 nA. The figure is drawn from these records; the description that follows was written from the records of e70a7f9 (39 and 32 cycles). At 50 kHz the aid takes I_tune from the bound to about 2.4 nA by cycle 7, and the phase then rings down with a period of about 17 cycles; at 2 kHz the bound is 280 times the locked current, the first cycle ends near lock, and the phase rings with a period of about 15 cycles for 35 cycles, which the per-cycle model does not show (26 cycles). The ringing points at a delay in the loop that the model leaves out, such as the pole of nbias's 0.3 pF (section 8) and the ramp diodes. With the records of 4a30a67 the 2 kHz phase rang with a period of about 20 cycles for 40 cycles.

Two more runs were made on the same cells by hand, at the corners' extremes, with the bench of eb79eea (whose control did not yet notice a transient that stopped):

- slow, -40 °C, 50 kHz: the phase settled within 0.5 % from cycle 27 and seven edges in a row met the criterion, then ngspice stopped with "timestep too small" at 670 µs (cycle 33). The bench now ends such a run without lock_cycles, so that it fails.
- fast, 85 °C, 2 kHz: the loop does not lock. From cycle 15 fvco runs below fref and I_tune falls instead of rising, from 74 pA to 24 pA by cycle 59. The pump's I_tune/16, about 4 pA here, loses to a current into vctrl that grows with temperature; the leakage of the pump's pMOS switches and dummy to their n-well at vdd is the likely source, but it was not measured (quarp:miss:lock_hot). Since the pump scales with I_tune and the leakage does not, the loss feeds itself once the leakage wins.

### 9.5 Faults

tests/faults/updn_swap.patch swaps UP and DN at the charge pump, its aid included, and tests/faults/cvco_8_units.patch cuts C_vco to 8 units. Each says in its first lines that it is a deliberate test bug. Neither is a [[fault]] of a configuration, and neither was simulated: the rows they must fail are in no `signoff run`, and a fault whose row fails without it cannot be caught (quarp:fault:updn_swap, quarp:fault:cvco_8_units).

### 9.6 Not done

- Rows 1, 2, 4 and 5, the stretch row and the phase-offset row in `signoff run`, and the faults' runs: the lock bench is not in `signoff run` (section 9.7). Its 30 points were run by hand at 1a84a5f (section 9.12): 4 stopped in ngspice, 3 do not lock by cycle 69, and of the 23 that locked, row 1 misses at 1 and the phase-offset row at 3; row 2, 4 and 5 hold at all 23 (section 9.9 gives the runs of 7df1f12).
- The .ac point at every point and sample: it was missed at 4 of the 23 locked runs of section 9.12, all at -40 °C, 2 kHz; in a deck of the held block alone it was missed at 16 of 45 corner, temperature and reference points (quarp:miss:lock_ac).
- The loop cell at about 60 devices and the lock bench at ngspice's default tolerances and 0.7 s a cycle (section 9.7, quarp:miss:loop_cell, quarp:miss:lock_defaults, quarp:miss:lock_runtime).
- C_loop's own leakage: the kit's cap_cmim has no leakage element, so only the whole held node was simulated, with C_loop on it (section 9.8).
- The source of the current that holds the 2 kHz phase offsets of section 9.10 was not found, and the pump bench was not driven by the loop's own gates (quarp:miss:lock_offset). The lock cycles are compared with the model at typ, 27 °C only: at e70a7f9, 32 against 32 at 50 kHz and 39 against 26 at 2 kHz, on the factor of 1.5 itself; the model was not set against the other 20 locked runs.
- The open-loop benches of sections 5 to 7 were not run again by hand on the cells of eb79eea; the figures there are of the core before the closed loop. CI's `signoff run` at eb79eea gave the present ones at 45 points: f_c/f_vco 2.060 to 2.237 by .ac and 2.033 to 2.219 by the step (all in band), supply current 0.005 to 0.249 µA, the signed terms 3.2 to 18.2 % (16 points outside ±10 %, 9 before), the comparator's lengthening 4.4 to 18.3 % (3.7 to 14.8 % at typ), V_thvco outside ±5 % at 3 points (1 before), n_i's ratio 1.009 to 1.040, and the Monte Carlo of the openloop bench 6.68 % over the 37 of 40 samples that ran (3 stopped in their operating point). 11 of the 45 vco runs give no value, because the bench's run a decade beyond fref finds no crossing. The ramp copies' own diodes, which the proportional path needs, are the likely cause of the longer delay: the switches' edges move their gates, where pbias and nbias, which many matched gates hold, moved less. A ramp copy that keeps the proportional path but hangs from a stiff line is the next design step.

- The lock bench at vdd 1.14 V and 1.26 V or between the table's points was not run. At 85 °C, 2 kHz slow and fast do not lock and typ, sf and fs lock with offsets of 17 % to 44 % (quarp:miss:lock_hot). The loop's gains and poles were not changed, the model was not set against the locked runs beyond typ, 27 °C, and the figures' change with the linear solver was not run again (quarp:miss:lock_solver).
- Samples 20 and 36 of the openloop bench's Monte Carlo still stop in their operating point, so that row has no figure (section 9.11). The pump rows' -40 °C points, which had stopped, ran by hand with the pump bench of 93f72b3 and 1a84a5f (section 9.8).
- The openloop bench at slow, -40 °C, 50 kHz with vdd at 1.14 V gives f_c/f_vco 2.334 by .ac, above row 2's band; it is outside the specification's points, and the own rows at 1.14 V and 1.26 V run at 27 °C, 20 kHz only (quarp:miss:openloop_low_vdd).

### 9.7 Default tolerances and run time

The lock bench was to run at ngspice's default tolerances (the trapezoidal rule, reltol 1e-3, abstol 1e-12, chgtol 1e-14) and cost at most 0.7 s of CPU per reference cycle, from a loop cell of about 60 devices. Neither was reached. The work below shows that the core itself does not run at the default tolerances, so the loop cell alone cannot bring the bench there.

The bench's cost was measured on the core and loop cells of commit 81b79f3, which this work leaves as they are, with the bench's settings (Gear's method, a charge tolerance of 1e-15 C and the configuration's reltol 1e-4 and abstol 1e-15), at typ, 27 °C, run by hand with two to four runs sharing the eight cores. The results are given in the following table, with the redrawn loop cell below them. Points per cycle do not depend on the machine's load; CPU seconds do: the records of the same cells made at eb79eea, with another load, gave 13.4 s and 14.7 s a cycle.

| Cells | f_ref | Cycles | Points a cycle | ms a point | CPU a cycle | Outcome |
|-------|-------|--------|----------------|------------|-------------|---------|
| 81b79f3, 148 loop devices, first 11.5 cycles | 50 kHz | 11.5 | 1,575 | 7.4 | 11.6 s | acquiring |
| 81b79f3, first 11.5 cycles | 2 kHz | 11.5 | 1,815 | 7.5 | 13.6 s | acquiring |
| 81b79f3, whole run | 50 kHz | 47 | 1,352 | 4.7 | 6.4 s | lock at 36 cycles |
| 81b79f3, whole run | 2 kHz | 55 | 1,517 | 4.9 | 7.4 s | lock at 44 cycles |
| attempt 1, 62 loop devices (benches/study/loop/attempt1.sp) | 50 kHz | 69.5 | 1,018 | 3.3 | 3.3 s | no lock: the phase swings by ±0.23 of a cycle with a period of about 20 cycles |
| attempt 1 | 2 kHz | 14.5 | 1,702 | 3.3 | 5.7 s | "timestep too small" in cycle 16 |
| attempt 2, 68 loop devices: attempt 1's loop cell with starve masters of its own, on the bias and VCO cells of 81b79f3 (run at 4a30a67) | 50 kHz | 2.5 | 755 | 7.3 | 5.5 s | "timestep too small" in cycle 3 |
| attempt 2 | 2 kHz | 22.5 | 1,618 | 4.1 | 6.6 s | "timestep too small" in cycle 24 |
| attempt 1, at the default tolerances or the configuration's, with and without Gear, KLU, event probes or a step that follows I_tune (below) | 2 and 50 kHz | at most 6 | | | | "timestep too small" in each of 30 runs |

Attempt 1 is the loop cell that this work drew: a tri-state detector of two flip-flops of D = 1 and a reset gate, nine static gates on one starved rail each side (each rail a copy of 16·I_tune at first, 64·I_tune after its rails sagged at 2 kHz), an aid of two series switches that adds eight pump units while DN is high and fvco low, the core's pump, dummies and buffer, 62 devices in all; a proportional path that sinks 0.4·I_tune from the rising ramp's diode during UP and from the falling ramp's diode during DN (8 devices in place of 16); and a V-to-I made of an hv nMOS pair on a tail that copies the long pMOS, so that no device sits in deep triode at the cold start. At 50 kHz and the bench's settings it costs about half the former loop cell's CPU per cycle (3.3 s against 6.4 s: 25 % fewer points, at 3.3 ms a point against 4.7 ms), but it does not lock at 50 kHz and stops at 2 kHz, so it was not taken. Attempt 2 kept the core's V-to-I, its proportional path of 16 devices and its comparator, and took attempt 1's loop cell with starve masters of its own (six devices more, 68 in all), to see whether attempt 1's limit cycle came from the loop cell. It stopped in ngspice in both runs, with no node named ("cause unrecorded") in either, so the question stays open. The pair V-to-I with the former loop cell (and the comparator's sink of the next paragraph but one) locked at 50 kHz (50 cycles, f_c/f_tune 2.029 by the step) and not at 2 kHz, where the loop held I_tune at 44 pA, about 0.4 of its locked value, with vctrl near 0.89 V; the cause was not traced.

The core alone was then run free with vctrl held (benches/study/convergence/vco_free.sp, the core's cells of commit 81b79f3, which this work leaves as they were, typ, 27 °C, vc held for 1 µs, the largest step T_ref/100, 50 periods asked, run by hand). The results are given in the following table.

| Settings | 50 kHz (vctrl 0.65 V) | 10 kHz (0.72 V) | 2 kHz (0.785 V) | Cold start (vctrl 0 V) |
|----------|-----------------------|-----------------|-----------------|------------------------|
| default tolerances | stopped after 4 rises | stopped after 28 rises | stopped after 4 rises | stopped after 12 rises |
| default, KLU | | 49 rises, 5,775 points, 27.8 s | | |
| default, largest step T_ref/400 | | 49 rises, 20,093 points, 33.2 s | | |
| the configuration's reltol 1e-4, abstol 1e-15 | stopped after 20 rises | stopped after 7 rises | stopped after 11 rises | |
| the bench's (Gear, chgtol 1e-15 and the configuration's) | 56 rises, 18,913 points, 38.9 s | 49 rises, 16,691 points, 35.1 s | 46 rises, 15,991 points, 33.3 s | |

At the default tolerances and at the configuration's, the free core stopped at every point, after 4 to 28 periods, and whether a run stops does not follow the solver (KLU ran the 10 kHz point through) or the tolerance set. At the bench's settings it runs, but it takes 340 to 350 points and 0.69 s to 0.72 s of CPU per period on its own, which is the whole 0.7 s line before the loop cell. The review's premise that the core runs at the default tolerances held for the openloop bench's eight periods at a largest step of T_ref/1000, and not for 50 free periods at T_ref/100.

Five mechanisms were seen in the runs that stopped or went wrong (their accepted points were read back from their raw files):

- The truncation-error test takes a charge error of reltol·chgtol, 1e-17 C at the default tolerances, as small enough, so nodes of a few fF have no say in the step. The output of a chain of three hv inverters of 0.3/0.45 µm flipped between two accepted points 40 ns apart (a test deck of its own). The comparator's and the logic's edges therefore pass inside single steps of T_ref/100.
- Nodes held by a conducting device, such as a logic output at a rail (C/g of 0.1 ns to 10 ns against steps of 200 ns), keep alternating from point to point under the trapezoidal rule after each edge, by ±1 mV to ±17 mV on stateb, state and fvco in trial runs of the free core with 13.5 nA and 27 nA forced into nbias.
- The comparator's hysteresis is a regenerative loop; where its time constant is shorter than half a step, the trapezoidal rule amplifies the loop from point to point instead of following it, and the run stopped in the middle of the decision (decide moving 0.3 V in one step).
- With Gear's method a run can also end without a stop and still be wrong. The free core at 50 kHz's locked current (the cells of 81b79f3, vctrl 0.65 V, Gear, otherwise the default tolerances, run by hand) ran its 1 ms with two rises of fvco only: from 120 µs to the end it sat at one point, vc at its trip (0.653 V), decide and stateb at 0.589 V, state at 0.583 V and both ramp switches half on. That is the hysteresis' balance point, which the circuit leaves by regeneration; Gear's method damps a mode that grows much faster than its step, so with steps of up to 200 ns it held the point.
- The cold-start current, about ten times the largest locked I_tune (27 nA at typ, 27 °C), is up to 250 times the locked current at 2 kHz, so the first VCO periods are faster than the locked ones by the same factor while the largest step follows T_ref. The V-to-I's drain node sits 2.5 mV below vdd there, with the V-to-I in deep triode, and was the node named in most stops with the core's V-to-I; with the pair V-to-I the stops named its reference node instead, and with an ideal current source the master's nbias.

Three ways round these were tried at the bench, none of them a tolerance of the bench's own, on attempt 1's bias and VCO cells. Bench copies of decide, stateb and state (B-sources that draw nothing, each across a bench capacitor of 1 pF, so that the truncation-error test sees their edges) let the free core run 35 to 45 periods at all three references at the default tolerances, with 145 to 175 points a period. A bench sine whose phase integrates i(itune), which ties the step to the VCO's period, let the free core at the cold-start current run 160 periods at about 190 points a period, and at about 100 points a period the run stopped. KLU in place of Sparse let the free core at the cold-start current run 50 and 138 periods in two runs. None of them carried the closed loop past its second reference cycle at the default tolerances, or past its sixth at the configuration's.

The bench was never at ngspice's default truncation-error tolerance either. Any XSPICE 'A' device makes ngspice reduce trtol from 7 to 1 (it prints "Reducing trtol to 1 for xspice 'A' devices", seen in a two-line deck with and without an adc_bridge), and the bench's edge counter is made of such devices, so every lock run so far took its steps at a truncation-error tolerance seven times tighter than the default. With the counter replaced by the analog lines of benches/study/convergence/analog_counter.sp, which keep trtol at 7 and give the control the same count, the runs stopped early (the cells of 81b79f3, typ, 27 °C, run by hand):

| Settings, trtol 7 | 50 kHz | 2 kHz |
|-------------------|--------|-------|
| the bench's (Gear, chgtol 1e-15, the configuration's reltol 1e-4 and abstol 1e-15) | stopped at 37.19 µs, after fref's second edge | stopped at 36.28 µs, before fref's first edge |
| Gear and chgtol 1e-15 only | stopped at 9.37 µs | |
| Gear only | stopped at 10.71 µs | |

The stop at 37.19 µs is the VCO's comparator deciding at the cold-start current (vctrl at 5 mV): decide rose from 0.17 V to 0.43 V over the last two accepted points, 0.13 µs apart, read back from the run's raw file. The stop at 10.71 µs came while the loop cell's starved gates were still leaving their cold-start levels, all their rails moving by 0.13 V in one step of 0.2 µs. The point of the 37.19 µs stop did not move with trtol 1000 in place of 7 (which stopped at 0.8 µs instead), chgtol 1e-11, itl4 200, KLU, or fref edges five times slower: the stops came between 37.13 µs and 37.20 µs. The node that ngspice names in each of these stops, the V-to-I's drain or isens, is not the cause: a 10 fF capacitor on the V-to-I's drain left the 10.71 µs stop where it was to six digits.

A transient restarted from the last accepted state of such a stop ran on. The free core at the cold-start current (vco_free.sp with vctrl at 0 V, Gear, trtol 1, which stopped at 7.09 µs) was restarted with every node's voltage of that point as its initial condition and a largest step of 10 ns, and it ran through the decision and four periods in 20 µs. The state is sound; the stop follows from the large steps that led to it, taken while the comparator's loop was already regenerating.

Capacitors on the nodes that regenerate were tried as a fourth way round, at the bench (capacitors to ground on the free core's decide, sense, ydrain, stateb and state, Gear, otherwise the default tolerances, run by hand):

| Capacitor on each of the five nodes | Cold start (vctrl 0 V), 400 µs | 50 kHz (vctrl 0.65 V), 1 ms | 2 kHz (vctrl 0.785 V), 25 ms |
|-------------------------------------|-------------------------------|-----------------------------|-------------------------------|
| none | stopped after 30 rises | ran to its end, but fvco stopped after 2 rises | |
| 3 fF | stopped after 18 rises | | |
| 5 fF | stopped after 23 rises | | |
| 10 fF | ran, 155 rises, 62 points a period | ran, 48 rises, 121 points a period | stopped after 8 rises |
| 10 fF, none on decide | stopped after 9 rises | | |

At 2 kHz the run stopped with stateb crossing from 0.12 V to 0.51 V in two steps of 5 µs: at the locked current of 108 pA the state's edges span a few largest steps even with 10 fF, and the default chgtol of 1e-14 C still leaves a node of 10 fF little say in the step. By hand, 10 fF on decide, charged by the gain stage's source of about 9.6·I_tune (1.0 nA at 2 kHz), would add about 6 µs to the decision, 1.2 % of the period, to a comparator that already lengthens the period by 3.7 % to 14.8 % at typ against its line of 2 %. Free-core runs at the cold-start current with Gear and the default tolerances otherwise stopped with a largest step of 20 ns (after 132 rises), with reltol 1e-4 (after 6), trtol 1 (after 1), backward Euler (after 4), abstol 1e-9 (after 28), chgtol 1e-16 (after 6), vntol 1e-4 (after 1) and gmin 1e-15 (after 1). None of these is a design that meets the plan's line; they are recorded as the second attempt at the default tolerances.

The lock bench's figures also depend on the linear solver. With only KLU in place of Sparse (the cells of commit 81b79f3, the bench's settings, typ, 27 °C, run by hand at commit 164e141), the 50 kHz run locked at 31 cycles against 36, with f_c/f_tune 2.098 against 2.052 (+2.2 %), I_tune 2.742 nA against 2.719 nA and a phase offset of -1.39 % against +0.70 %, as the review had found. The 2 kHz run met the lock criterion at 13 cycles against 44, with a static phase offset of 46 % against 3.9 %, I_tune 140.1 pA against 108.0 pA and f_c/f_tune 2.638 against 2.015, outside row 2's band. A loop that holds still with its edges almost half a period apart is a second locked state, which the Sparse run did not enter; the lock criterion of the plan's section 2 takes it, because the offset is constant. The 0.5 % between solvers asked of the bench is missed at both references (quarp:miss:lock_solver).

The comparator also chattered at three times the locked current of 50 kHz (8 nA forced into nbias, typ, 27 °C, the configuration's tolerances, a trial cell set of this work): the state ran at about 7 MHz with vc at its trip, because inv1 and inv2 starve from nfast, which also holds the sink that sets I_R, and their edges moved I_R at the trip. With the sink on a master of its own the VCO ran at 7.1 µs periods there. In `signoff run signoff/tunepll.toml` by hand, that change cost the openloop bench its operating point at slow, -40 °C, 10 kHz, which it had found before, so the core keeps its sink on nfast and the chatter stands as an open point (quarp:miss:comparator_chatter).

A hand estimate shows why no cell of this kind reaches the line. The truncation-error test accepts a charge error of trtol·(reltol·|q| + chgtol), 7·10⁻¹⁴ C at the default tolerances for any node below about 10 pC. A node of capacitance C whose voltage moves by V in an edge time t_e has a second-order local error of about (h/t_e)³·C·V/12 at a step h, so the test holds the step to a quarter of the edge only where C·V exceeds about 12·64·7·10⁻¹⁴ C, some 50 pC; the comparator's and the logic's nodes carry a few fC. Every decision is therefore taken by Newton's method inside one step, which the trapezoidal rule follows by ringing and Gear's method by damping, as the runs above show. The plan allows the comparator to lengthen the period by 2 % at typ, one decision of 1 % of T_ref on each half period, which is one largest step of T_ref/100: a comparator slow enough for the steps to follow would use the whole allowance, and one within it decides inside a step. Steps short enough to follow the decisions, or the tighter tolerances that the bench uses, bring back the points that the 0.7 s line removes. With the loop cell's attempts, the bench-side ways round and the node capacitors, this is the third recorded attempt, and the default tolerances with 0.7 s a cycle are out of reach for this core.

The lock bench therefore keeps Gear's method and the charge tolerance of 1e-15 C, and it stays out of `signoff run` (quarp:miss:lock_defaults, quarp:miss:lock_runtime). A core that runs at the default tolerances needs every regenerative loop and every edge slower than the largest step at every current the cold start reaches, or a step that follows those edges; that is a design of its own, not a change of the loop cell.

### 9.8 Charge pump and the detector's reset

benches/pump.sp holds vctrl at its locked value (the vctrl at which the V-to-I gives 2·V_thvco·C_vco·f_ref, found by a DC sweep as in the vtoi bench) and drives the pump's switches from bench pulses through 1 Ω on the loop cell's nets up, upb, dn and dnb, which the detector's starved gates cannot move. The loop cell runs on a supply of its own, at 0 V for the operating point and the sweep, so that its flip-flops have one state there, and ramped to vdd in 1 µs at the transient's start; four reference cycles later come an UP pulse of 0.25·T_ref, a DN pulse as long and both together for T_ref/50, one a cycle. It prints UP's and DN's currents over the second half of their pulses, their ratio dn_up_ratio, the charge of each pulse's cycle less the idle current, the switches' own charge (a pulse's charge less its current times its length), and the buffer's output less vctrl while idle. Two own rows hold dn_up_ratio within 0.95 to 1.05 and the buffer's offset within ±5 mV at every corner, -40, 27 and 85 °C, 2 kHz and 50 kHz. tests/test_tunepll.py compares the recorded currents with I_tune/16 and the pulses' charges with current times length, with their signs, at typ, 27 °C, 50 kHz.

The bench found three faults of the loop cell of commit 81b79f3, whose figures are given in the following table (typ, 27 °C, run by hand with the bench of commit e70a7f9, its reset pulse then T_ref/100).

| Figure | 81b79f3, 2 kHz | 81b79f3, 50 kHz | e70a7f9, 2 kHz | e70a7f9, 50 kHz |
|--------|----------------|-----------------|----------------|-----------------|
| I_tune/16 | 6.09 pA | 152.3 pA | 6.09 pA | 152.3 pA |
| UP | 5.08 pA | 131.1 pA | 6.18 pA | 153.2 pA |
| DN | 9.85 pA | 237.8 pA | 6.15 pA | 153.5 pA |
| dn_up_ratio | 1.94 | 1.81 | 0.995 | 1.002 |
| buffer offset | 38.0 mV | 35.5 mV | 0.15 mV | 0.16 mV |

- The pump's ratio of 16 came from one diode of 8/3 µm against a copy of 0.5/3 µm. The narrow copy's own threshold set DN at 1.56 and UP at 0.86 times I_tune/16 at 50 kHz. The diode is now eight units of 0.5/3 µm in parallel and each copy two such units in series, so every device of the ratio has one geometry. A copy of 2/12 µm against four diodes of 2/3 µm was tried and set UP at 1.6 times, because the hv devices' current does not scale with 1/L; it was not taken.
- The aid's idle current of I_tune/2 flowed into the buffer's output, which moved vbuf 35 mV to 38 mV above vctrl; the buffer is the off path of both pumps. The aid's off switch now goes to vss, which moved the offset to 2.7 mV to 2.9 mV with the former ratio and to 0.15 mV with the new one.
- With the detector driven by fref and fvco edges together (the bench's first form, typ, 27 °C, 2 kHz), the reset, a NAND of UP and DN, ended as soon as DN fell, and UP stayed set through the rest of the run, four cycles. The reset is now a C-element of UP and DN (set when both are high, held until both are low), so neither output can end it before the other has cleared.

The loop cell holds 177 devices against 148 before: 10 for the reset and 19 for the pump's units. That is further from the plan's aim of about 60 (section 9.7).

At all 30 points (`signoff sim` of the pump bench on the schematic of e70a7f9, its reset pulse then T_ref/100), 26 runs gave dn_up_ratio 0.985 to 1.013 and offsets of 0.15 mV to 0.64 mV, all within the rows. Four runs at -40 °C stopped in their operating point and gave no figure (typ, fast and fs at 2 kHz, fast at 50 kHz).

Since commit 93f72b3 the bench carries C_loop on vctrl and measures K_I. vctrl is held through a bench conductance of 1 S times a control that falls to 0 at 7.5·T_ref; one more DN pulse of 0.25·T_ref comes at 8.5·T_ref, and the bench prints ki_step, the fall of ln I_tune from the quarter cycle before that pulse to the last half cycle, over 0.25, with n_i from I_tune's slope over vlock ± 5 mV, the capacitance on vctrl by .ac and vctrl's step. The operating point is taken at 0.5 V, where the V-to-I carries nA at every corner, and the search for the locked vctrl ends at 1.02 V. A bench switch (ron 1 Ω) in place of the conductance stopped that search near 1.05 V to 1.1 V at typ and fast, -40 °C; with the conductance, all ten -40 °C runs gave figures (`signoff sim` of the bench of 93f72b3 on the cells of 7df1f12, by hand): dn_up_ratio 0.998 to 1.013 and offsets of 0.150 mV to 0.643 mV. tests/test_tunepll.py compares ki_step with 2·ln 1.5·(n_t/n_i)·k_i·C_vco/C_loop from the recorded n_i and capacitances and the bench's n_t of 1.55: 0.1054 against 0.1020 (+3.3 %, within the test's 10 %), and vctrl's step with DN's charge on C_loop, 1.084 mV against 1.055 mV (+2.7 %, within 5 %; record of make tunepll-record-pump at ea466c9). ki_step lies from 0.102 to 0.114 at the 30 points of 1a84a5f.

The switches' charge. At 85 °C and 2 kHz the DN pulse put more on vctrl than its current times its length: q_switch_dn_fc was 1.02 fC at fast, 0.44 fC at sf, 0.14 fC at typ, 0.069 fC at fs and 0.035 fC at slow, and the reset pulse's cycle (q_zero_fc) 0.97, 0.41, 0.13, 0.059 and 0.025 fC, all in the DN direction; at 27 °C and at 50 kHz they stay within ±0.06 fC (the pump bench of 93f72b3 on the cells of 7df1f12 at the 20 points of 27 °C and 85 °C, `signoff sim` by hand). Q_1 there is about 3.3 fC, so fast, 85 °C, 2 kHz needed a static phase offset of 0.29 of a cycle for the reset pulse alone; the five corners' order is the order of their 2 kHz, 85 °C phase offsets in section 9.9, and fast, where it is largest, does not lock. The ki_step printed there was off by the same charge (0.234 at fast and 0.156 at sf, against 0.102 to 0.114 elsewhere, the bench's first form with a switch for its hold). The bench's waveforms at fast, 85 °C, 2 kHz show the cause: each edge of dn and dnb kicked the buffer's output vbuf, +150 mV at DN's rise and -140 mV at its fall, and the source's drain node pumpsrc, which follows vbuf while DN is off, carried the kick into vctrl as DN's switch closed. The buffer, on a tail of 2·I_tune (about 210 pA there), brought vbuf back within about 10 µs to 20 µs, after the switch had closed. The loop cell now holds vbuf with a MOS capacitor of 5 µm by 5 µm (the DECOUPLE size of the bias lines), which took q_switch_dn_fc at fast, 85 °C, 2 kHz from 1.02 fC to 0.013 fC and q_zero_fc from 0.97 fC to 0.004 fC, with dn_up_ratio 0.972, the buffer's offset -0.23 mV and ki_step 0.108 (the pump bench, by hand). At the 30 points of commit 1a84a5f (`signoff sim` by hand) dn_up_ratio lies from 0.972 to 1.013, the buffer's offset from -0.53 mV to +0.18 mV, the reset pulse's charge within ±0.016 fC and the current into the held vctrl from -23 fA to +186 fA. Between the table's points, at 60 °C and 31 kHz with vdd at 1.14 V, 1.2 V and 1.26 V (typ, slow and fast), the cell of 1a84a5f gives dn_up_ratio 0.991 to 1.002 and offsets of -0.024 mV to +0.163 mV, and under mismatch (40 fixed-seed samples at typ, 27 °C, 10 kHz) UP's current spreads with σ = 4.03 pA and DN's with 2.82 pA, dn_up_ratio runs from 0.79 to 1.39 (σ = 0.139), the buffer's offset from -12.5 mV to +16.4 mV (σ = 6.41 mV) and the reset pulse's charge with σ = 0.010 fC (`signoff sim` on a clean clone of 022340a, by hand). The loop cell holds 178 devices. C_loop's own leakage cannot be read from the kit's cap_cmim, which has no leakage element; the current into the held vctrl with C_loop on it, at ff and sf, 85 °C, 2 kHz, is +84 fA and +46 fA at 1a84a5f, against 2.5 % of the smallest pump current, 132 fA (I_tune/16 of the lowest locked I_tune in section 9.9, 84.6 pA at fs, -40 °C, 2 kHz).

Between the table's points, at 60 °C and 31 kHz with vdd at 1.14 V, 1.2 V and 1.26 V (typ, slow and fast, `signoff sim` at de24418), the nine runs gave dn_up_ratio 0.994 to 1.001 and offsets of 0.154 mV to 0.168 mV. Under mismatch the pump is far less even. In 40 fixed-seed samples at typ, 27 °C, 10 kHz (`signoff sim` at de24418), UP's current spread with σ = 3.56 pA (11.6 % of its nominal 30.8 pA) and DN's with 2.44 pA (7.9 %), so dn_up_ratio ran from 0.70 to 1.30 with σ = 0.127. The buffer's offset ran from -14.5 mV to +16.0 mV with σ = 7.0 mV. The copies are units of 1.5 µm². By hand, with the plan's A_VT of 4.5 mV·µm for the hv pMOS and 7 mV·µm for the hv nMOS, a unit has σ_VT of 3.7 mV and 5.7 mV, 10 % and 15 % of its current at n = 1.5. Two units in series against eight diode units then give about 7.9 % for DN and 11.9 % for UP, close to the measured 7.9 % and 11.6 %. The buffer's input pair is 2/1 µm. The rows hold the typical devices only. In the loop, a DN-UP imbalance Δ is balanced by a phase of about Δ times the reset pulse's share of the period, so its effect on f_c/f_tune through k_p is small where the reset pulse is short. That effect was not measured, because the phase-offset row and the Monte Carlo of row 3 need the lock bench (quarp:miss:pump_mismatch).

### 9.9 Lock at the 30 points

The lock bench ran at all 30 points of rows 1, 2, 4 and 5 by hand (`signoff sim` of signoff/tunepll_loop.toml on the schematic at commit 7df1f12, whose bench differs from the present one only by the planted-charge source of section 9.10, at 0 C there). The following table gives its figures; a dash is a figure that the run did not print.

| Corner | °C | kHz | lock_cycles | phase_offset_pct | fc_ratio | fc_ratio_ac | I_tune (pA) | idd_ua | ripple_pct | Note |
|--------|----|-----|-------------|------------------|----------|-------------|-------------|--------|------------|------|
| typ | -40 | 2 | – | – | – | – | – | – | – | stopped at 59.4 µs (cycle 2) |
| typ | 27 | 2 | 39 | +0.15 | 2.136 | – | 109.9 | 0.0086 | 0.94 |  |
| typ | 85 | 2 | 42 | +26.29 | 1.925 | 1.955 | 125.5 | 0.0104 | 2.59 |  |
| typ | -40 | 50 | 34 | -0.47 | 2.101 | 2.071 | 2073.5 | 0.1536 | 0.71 |  |
| typ | 27 | 50 | 32 | -0.40 | 2.099 | 2.076 | 2730.4 | 0.2067 | 0.65 |  |
| typ | 85 | 50 | 34 | +0.12 | 2.074 | 2.106 | 3376.2 | 0.2622 | 0.61 |  |
| slow | -40 | 2 | – | – | – | – | – | – | – | stopped at 2210.5 µs (cycle 6) |
| slow | 27 | 2 | 16 | +30.22 | 2.910 | 2.967 | 168.6 | 0.0139 | 1.16 |  |
| slow | 85 | 2 | 63 | +6.23 | 1.979 | 2.023 | 146.7 | 0.0116 | 1.63 |  |
| slow | -40 | 50 | – | – | – | – | – | – | – | stopped at 287.5 µs (cycle 16) |
| slow | 27 | 50 | 29 | -2.63 | 2.111 | 2.119 | 3080.3 | 0.2247 | 0.61 |  |
| slow | 85 | 50 | 31 | -0.05 | 2.063 | 2.083 | 3701.7 | 0.2754 | 0.54 |  |
| fast | -40 | 2 | – | – | – | – | – | – | – | stopped at 29.9 µs (cycle 2) |
| fast | 27 | 2 | 59 | +15.94 | 2.082 | 2.104 | 98.3 | 0.0081 | 2.50 |  |
| fast | 85 | 2 | 81 | – | – | – | – | – | – | no lock by cycle 69 |
| fast | -40 | 50 | – | – | – | – | – | – | – | stopped at 29.9 µs (cycle 3) |
| fast | 27 | 50 | 38 | -0.25 | 2.135 | 2.112 | 2480.6 | 0.1992 | 0.73 |  |
| fast | 85 | 50 | 35 | +5.93 | 2.052 | 2.112 | 3033.8 | 0.2500 | 0.69 |  |
| sf | -40 | 2 | 21 | +16.56 | 3.487 | 3.527 | 136.6 | 0.0107 | 1.22 |  |
| sf | 27 | 2 | 20 | +22.94 | 3.214 | – | 167.3 | 0.0134 | 1.38 |  |
| sf | 85 | 2 | 40 | +34.88 | 1.914 | 1.953 | 124.7 | 0.0098 | 2.97 |  |
| sf | -40 | 50 | 36 | -4.21 | 2.159 | 2.152 | 2141.7 | 0.1502 | 0.98 |  |
| sf | 27 | 50 | 26 | -3.52 | 2.132 | 2.139 | 2788.5 | 0.2013 | 1.10 |  |
| sf | 85 | 50 | 37 | +0.33 | 2.115 | 2.139 | 3413.4 | 0.2524 | 0.72 |  |
| fs | -40 | 2 | 54 | -0.61 | 2.209 | – | 84.6 | 0.0071 | 2.63 |  |
| fs | 27 | 2 | – | – | – | – | – | – | – | stopped at 50.5 µs (cycle 2) |
| fs | 85 | 2 | 54 | +16.39 | 1.907 | 1.948 | 125.0 | 0.0111 | 2.52 |  |
| fs | -40 | 50 | 43 | -0.97 | 2.082 | 2.052 | 2063.6 | 0.1655 | 0.94 |  |
| fs | 27 | 50 | – | – | – | – | – | – | – | stopped at 71.3 µs (cycle 5) |
| fs | 85 | 50 | 34 | -0.00 | 2.061 | 2.083 | 3353.6 | 0.2766 | 0.78 |  |

What the table shows against the rows:

- Seven runs stopped in ngspice with "timestep too small" and gave no figure: five at -40 °C and fs at 27 °C at both references. Six of them stopped within the first five cycles, in the comparator's first decisions at the cold-start current, where section 9.7 found the core's stops. The bench fails such a run by printing no lock_cycles.
- fast, 85 °C, 2 kHz does not lock on the balanced pump either: I_tune falls from about 160 pA to 50 pA by cycle 69 instead of settling (quarp:miss:lock_hot).
- Of the 22 runs that locked, 21 locked within row 1's 60 cycles (16 to 59); slow, 85 °C, 2 kHz locked at 63. Five locked within the stretch row's 30 cycles.
- Row 2 by the step holds at 19 of the 22, and by .ac at 17 of the 19 that printed it. It misses at sf, -40 °C, 2 kHz (3.487), sf, 27 °C, 2 kHz (3.214) and slow, 27 °C, 2 kHz (2.910), all with a phase offset of 16 % to 30 %. The .ac point was not found at three 2 kHz points.
- Rows 4 and 5 hold at all 22: idd_ua 0.0071 to 0.2766, ripple_pct 0.54 to 2.97.
- The phase offset holds within ±6.3 % at all twelve runs that locked at 50 kHz (-4.21 % to +5.93 %) but at only 3 of the 10 that locked at 2 kHz (typ, 27 °C, +0.15 %; fs, -40 °C, -0.61 %; slow, 85 °C, +6.23 %); the other seven lie from +15.9 % to +34.9 %.

The following figure shows I_tune and the phase against reference cycles at six of the points; `python -m quarp.tunepll.lockplot` drew it from the run logs of that `signoff sim`, which are not kept.

![I_tune and phase at six points](tunepll_lock_extremes_7df1f12.png)

The bench was also tried with the analog edge counter of the convergence study in place of its XSPICE counter (trtol held at 1, `signoff sim` of typ at 7df1f12 with the bench changed). It ran typ, -40 °C, 2 kHz past the point where the XSPICE counter's run stopped, but typ, 27 °C, 2 kHz then stopped at 42.7 µs ("trouble with node vctrl"), which the XSPICE counter's run had locked. The stops move between points with the counter, as they moved with the step in section 9.7, so the bench keeps its XSPICE counter, whose run at typ, 27 °C locks at both references for the records. The lock bench was not run at vdd 1.14 V and 1.26 V or between the table's points.

### 9.10 Static phase offset

At 2 kHz the loop locks with a static phase offset of 16 % to 35 % at seven of its ten locked points. Each such state holds fvco's edge 16 % to 35 % of a cycle after fref's, so the detector, which takes the nearer edges, holds DN for the rest of the cycle, 65 % to 84 % of it. The proportional path slows the ramp by k_p for that time, so I_tune must rise to keep the period, by about k_p times DN's share, and f_c with it. At slow, 27 °C, 2 kHz that share would give 22 %; I_tune at lock is 168.6 pA against 107.1 pA for 2·V_thvco·C_vco·f_ref with the pump bench's n_t (+57 %), and f_c/f_tune is 2.910. The rest of the rise was not explained.

A DN of 70 % of the cycle gives vctrl 70 % of Q_1 each cycle, which something must take back. The following runs of slow, 27 °C, 2 kHz (the deck of that `signoff sim`, run by hand) looked for it.

- The pump bench at that point found no such current. With vctrl held at its locked value and C_loop on it, the current into vctrl while idle is +48 fA, DN over UP 0.994 and the buffer's offset 0.16 mV.
- In the lock run, vctrl falls by 1.2 mV while UP and DN are both low and rises by 1.4 mV while DN is high, each cycle (cycles 18 to 22). On C_loop's 796 fF these are a fall at 6.7 pA and a rise at 2.9 pA, so a current of about 6.7 pA leaves vctrl through the cycle, which is 64 % of the pump's I_tune/16.
- Zero-volt sources on the bias cell's, the loop cell's and C_loop's vctrl pins read 0.7 pA into the bias cell and 0.7 pA into the loop cell while idle, and C_loop's current over the DN part of a cycle does not agree with its voltage: its charge there is 2.3 fC against 0.8 fC for 796 fF times its rise. The cause of that disagreement was not found.
- The same state came with the trapezoidal rule (chgtol 1e-16 C), with reltol 1e-5 and with a largest step of T_ref/300: the phase reached 0.288, 0.278 and 0.248 by cycles 14, 13 and 11, on the same path as the bench's own run.
- With C_loop as one ideal capacitor of 796 fF in place of the seven cap_cmim units, the run took another path from cycle 2 and settled with the phase at -27 %, fvco's edge ahead of fref's, and I_tune at 130 pA.

Two further runs of the same deck found the current:

- With abstol at 1e-17 A and vntol at 1e-9 V the run took the same path (phase 0.303 at cycle 18).
- With gmin at 1e-15 S in place of ngspice's default 1e-12 S, the run took another path from cycle 2, rang down about zero phase (0.148 at cycle 17, -0.053 at cycle 25) and locked at 37 cycles with a phase offset of +0.01 % and f_c/f_tune 2.110 (section 9.12 gives the present cell's runs).

The pin currents of 0.7 pA are 1e-12 S times vctrl's 0.72 V, so ngspice's gmin puts a conductance from vctrl to ground in each of the two cells in this deck. The pump bench, run with gmin at 1e-12 S and at 1e-15 S at the same point, gave the same idle current (68.85 fA and 68.86 fA), so that bench does not see it; why the lock bench does was not found. At 2 kHz the pump's I_tune/16 is 5 pA to 10 pA, and 1.4 pA of conductance current needs a DN of 14 % to 28 % of the cycle; at 50 kHz the pump is 25 times stronger, and the same current needs 0.6 % to 1.1 %. The lock bench therefore sets gmin to 1e-15 S since commit 1a84a5f, which scales that current down a thousandfold, to about 1.4 fA.

The offsets at 85 °C have a second source, which the pump bench does show: the switches' charge into vctrl through the buffer's output (section 9.8), 0.97 fC a cycle at fast, 85 °C, 2 kHz, where the loop did not lock. The loop cell holds that output with a capacitor since the same commit.

Planted charge. The lock bench's parameter qleak takes a charge from vctrl each cycle as a steady current; make tunepll-record runs typ, 27 °C, 50 kHz with qleak = 0.15 fC, which is Q_p/Q_1 = 4.33 % of a cycle at the recorded I_tune of 2,768 pA (records of make tunepll-record at 1a84a5f). The phase offset moved from -0.40 % to -3.37 %, by -2.97 points against the hand value of -4.33, 0.69 of it, in the right sense. tests/test_tunepll_loop.py holds the move to the hand value within 30 %, which a factor of 2 or the other sense would fail; the record misses that by a point, so the test stands as a listed miss (quarp:miss:phase_offset_charge). The bench takes the offset over the first ten edges of lock, where the phase still rings: in the planted run it went from -3.44 % at the first of them to -3.70 % and back to -2.93 % at the last, and in the run without the charge from -1.00 % to -0.14 %. The phase moves by 0.8 to 0.9 points within each window, so the windows' means are uncertain by a part of a point, near the size of the 1.36-point shortfall; a longer window was not tried.


### 9.12 The present cell at the 30 points

With the buffer's capacitor in the loop cell and gmin at 1e-15 S in the lock bench (commit 1a84a5f), the lock bench ran again at all 30 points (`signoff sim` of signoff/tunepll_loop.toml on the schematic, by hand). The following table gives its figures.

| Corner | °C | kHz | lock_cycles | phase_offset_pct | fc_ratio | fc_ratio_ac | I_tune (pA) | idd_ua | ripple_pct | Note |
|--------|----|-----|-------------|------------------|----------|-------------|-------------|--------|------------|------|
| typ | -40 | 2 | 53 | -0.69 | 2.221 | – | 85.0 | 0.0065 | 2.35 |  |
| typ | 27 | 2 | 38 | +0.13 | 2.142 | 2.114 | 109.9 | 0.0086 | 1.02 |  |
| typ | 85 | 2 | 43 | +32.54 | 1.876 | 1.912 | 122.5 | 0.0102 | 2.74 |  |
| typ | -40 | 50 | 34 | -0.46 | 2.101 | 2.071 | 2073.7 | 0.1536 | 0.71 |  |
| typ | 27 | 50 | 32 | -0.40 | 2.098 | 2.081 | 2730.4 | 0.2067 | 0.65 |  |
| typ | 85 | 50 | 34 | +0.13 | 2.074 | 2.105 | 3375.5 | 0.2622 | 0.63 |  |
| slow | -40 | 2 | 63 | -0.31 | 2.205 | – | 93.9 | 0.0071 | 2.59 |  |
| slow | 27 | 2 | 37 | +0.06 | 2.100 | 2.091 | 120.1 | 0.0092 | 0.82 |  |
| slow | 85 | 2 | no lock | – | – | – | – | – | – | no lock by cycle 69 |
| slow | -40 | 50 | – | – | – | – | – | – | – | stopped at 569.1 µs (cycle 30) |
| slow | 27 | 50 | 30 | -0.36 | 2.109 | 2.099 | 3050.3 | 0.2216 | 0.56 |  |
| slow | 85 | 50 | 30 | -0.08 | 2.055 | 2.086 | 3702.9 | 0.2755 | 0.59 |  |
| fast | -40 | 2 | – | – | – | – | – | – | – | stopped at 31.8 µs (cycle 2) |
| fast | 27 | 2 | no lock | – | – | – | – | – | – | no lock by cycle 69 |
| fast | 85 | 2 | no lock | – | – | – | – | – | – | no lock by cycle 69 |
| fast | -40 | 50 | – | – | – | – | – | – | – | stopped at 37.5 µs (cycle 3) |
| fast | 27 | 50 | 37 | -0.29 | 2.134 | 2.112 | 2480.5 | 0.1992 | 0.96 |  |
| fast | 85 | 50 | 32 | +2.22 | 2.125 | 2.141 | 3080.4 | 0.2532 | 0.90 |  |
| sf | -40 | 2 | 48 | -0.39 | 2.261 | – | 86.7 | 0.0062 | 2.59 |  |
| sf | 27 | 2 | 37 | +0.28 | 2.176 | 2.162 | 112.0 | 0.0083 | 0.88 |  |
| sf | 85 | 2 | 41 | +43.82 | 1.788 | 1.889 | 120.6 | 0.0095 | 3.09 |  |
| sf | -40 | 50 | 39 | -1.18 | 2.151 | 2.125 | 2115.3 | 0.1474 | 1.21 |  |
| sf | 27 | 50 | 32 | -0.03 | 2.126 | 2.110 | 2758.8 | 0.1983 | 0.55 |  |
| sf | 85 | 50 | 36 | +0.10 | 2.112 | 2.141 | 3416.9 | 0.2526 | 0.78 |  |
| fs | -40 | 2 | 54 | -0.60 | 2.208 | – | 84.6 | 0.0071 | 2.63 |  |
| fs | 27 | 2 | – | – | – | – | – | – | – | stopped at 50.5 µs (cycle 2) |
| fs | 85 | 2 | 58 | +16.94 | 1.905 | 1.946 | 125.1 | 0.0111 | 2.22 |  |
| fs | -40 | 50 | 42 | -0.94 | 2.080 | 2.052 | 2063.8 | 0.1655 | 0.89 |  |
| fs | 27 | 50 | 28 | -0.36 | 2.075 | 2.059 | 2714.9 | 0.2193 | 0.63 |  |
| fs | 85 | 50 | 34 | +0.04 | 2.056 | 2.083 | 3352.7 | 0.2765 | 0.78 |  |

Against section 9.9:

- Four runs stopped in ngspice with "timestep too small" against seven: fast at -40 °C at both references and fs, 27 °C, 2 kHz in their first cycles at the cold-start current, and slow, -40 °C, 50 kHz at cycle 30. typ, slow and fs at -40 °C, 2 kHz, which had stopped, now lock.
- Three runs do not lock by cycle 69, all at 2 kHz: slow and fast at 85 °C, and fast at 27 °C, whose phase still rings (0.117 of a cycle at cycle 69). fast, 27 °C, 2 kHz had "locked" at 59 with a phase offset of 15.9 % before.
- 23 runs locked, 22 of them within row 1's 60 cycles (28 to 58); slow, -40 °C, 2 kHz locked at 63. Three locked within the stretch row's 30.
- Row 2 holds at all 23 by the step (1.788 to 2.261) and at the 19 that printed it by .ac (1.889 to 2.162); the .ac point was not found at four runs, typ, slow, sf and fs at -40 °C, 2 kHz.
- The phase offset holds within ±6.3 % at 20 of the 23 (-1.18 % to +2.22 %), and misses at typ, sf and fs, 85 °C, 2 kHz (+32.5 %, +43.8 % and +16.9 %), where the pump bench now shows no charge of that size (section 9.8). The 85 °C, 2 kHz offsets and the failures to lock there keep a cause that was not found (quarp:miss:lock_hot).
- Rows 4 and 5 hold at all 23: idd_ua 0.0062 to 0.2765, ripple_pct 0.55 to 3.09.

Run time. The lock bench at typ, 27 °C took 1,530 time points a reference cycle at 2 kHz (74,970 over 49 cycles) and 1,454 at 50 kHz (62,541 over 43) on the cell of 1a84a5f, against 1,528 (76,398 over 50) and 1,453 (62,484 over 43) on that of 7df1f12 in the runs of section 9.9: the buffer's capacitor and gmin leave the points a cycle as they were. The CPU a cycle was 25.5 s and 24.5 s against 17.1 s and 15.5 s, in runs that shared eight cores with about fifteen and about nine other simulations, so those figures follow the load and not the cell; no paired timing was made.

The following figure shows six of these runs; `python -m quarp.tunepll.lockplot` drew it from the run logs of that `signoff sim`, which are not kept. fast, 27 °C, 2 kHz does not settle: its phase swings by about ±30 % of a cycle with a period of about 21 cycles from cycle 15 to 69, a limit cycle of the loop rather than a slow lock; slow, 85 °C, 2 kHz rings with a period of about 18 cycles and has not settled to the criterion by cycle 69; sf, 85 °C, 2 kHz slips by a cycle at cycle 26 and settles at +43.8 %. The loop's gains and damping were not changed here.

![I_tune and phase at six points of 1a84a5f](tunepll_lock_extremes.png)

### 9.11 The openloop bench's transients

Samples 20 and 36 of the openloop bench's 40-sample row (typ, 27 °C, 10 kHz) stopped in their operating point at e70a7f9 and in CI's `signoff run` at de24418. Run by hand at 7df1f12, both found their first operating point and the step's transient, and stopped in the operating point of the last transient, in which the VCO runs from 1 µs ("Transient op failed", then "trouble with node nbias"). Both transients start with vc held above the comparator's window, where the ramp runs down, but the comparator's hysteresis loop is still closed there. Two ways of holding the comparator's state for the transients' operating points were tried:

- `.ic v(xvco.state)={vdd} v(xvco.stateb)=0` (commit 93f72b3): samples 20 and 36 ran by hand (f_c/f_vco by the step 1.959 and 2.090), but in the 40-sample run at 1a84a5f sample 35 stopped in its first operating point, whose pseudo-transient takes .ic while vc is held below the window. The openloop line of the record of make tunepll-record at 1a84a5f comes from this bench.
- Bench conductances of 1 mS from state to vdd and from its complement to 0 V, switched on for the transients alone (commit cc68df6): samples 20, 35 and 36 ran by hand, but in the 40-sample run sample 8 stopped in its first operating point, where the conductances carry no current, and the run at vdd 1.26 V stopped in its .ac.

Each change to the deck moved the stops to other samples, as the pseudo-transient's step had moved them before, so the bench is back in its form of 7df1f12, whose stops in CI (samples 20 and 36) are known (tunepll:spec:openloop_ratio_sigma). A start that needs no operating point of the free comparator at all is the way left.
