# Design failures

Each entry is a failure we met while building the macro, with its cause and the fix. Entries that are still open say so.

## Circuits

**Op-amp gain at ff_hot.** The first op-amp had 77 dB at ff_hot. Impact ionisation in the input pair at 3.5 V of drain-source voltage (about 50 nA of substrate current) loaded the gain node with about 130 nS, and a longer channel did not help. NMOS cascodes biased from VPC now hold the pair drains near 2 V, which gives 104 to 112 dB.

**Pseudo-resistor with its gates on the middle node.** That node floats on about 1e-18 S at ss_cold, so the operating point with gmin at 1e-16 S failed even under reset and fell back to a transient one. Each gate now sits on its own outer terminal.

**DAC unit as one long gate.** A unit of two 13.66 um channels did not track the 2 um reference diode: the full scale moved +9 % at ss and -8.6 % at ff (27 C), and -3.8 % to +6.6 % over 0 to 85 C at tt. The kit's corner threshold shift has a 1/L term, and the long-L bin has another temperature coefficient. Each unit is now 13 series gates of 2 um, which moves +0.7 % at ss and -0.8 % at ff.

**DAC unit area.** The kit's bins end at L = 20.2 um, where a single device has 34 um2 and a sigma of about 1.7 %. The series stack reaches 63 um2 and 1.18 % at tt.

**Wider DAC low bits.** Doubling the stacks of the low bits (twice the width and 26 gates) to shrink the kit's width term made those legs drift 3 to 4 % against the others over the corners, a DNL of 0.9 to 1.3 LSB. Every leg uses the same 13-gate stack again. The width term still leaves 0.16 to 0.20 LSB of systematic DNL at ss_cold and ff_hot.

**Level-shifter coupling from VDDL.** With 6/0.8 um pull-downs a static low output moved 0.88 mV under the VDDL square wave, through the channel charge of the on pull-down whose gate rides VDDL. At 4/0.5 um it moves 0.34 mV, for 1.1 nA of leakage from VDDH at ff_hot. The pull-downs are now 1/0.5 um, and a low output moves 0.27 mV at ff_hot (ls_vddl_ripple).

**Reset-switch well diodes.** The kit's parasitic p-well to deep n-well and deep n-well to substrate diodes, placed at the reset switch, carried 3.4 uA in a transient at 1.1 V of reverse bias while the operating point gave picoamps. The held current then drifted from 410 to 356 uA in 30 us with nothing changing, and which point the operating point found depended on unrelated edits. The diodes are gone; the well is estimated as capacitance on VB.

**Op-amp without bias.** With IREF open the op-amp lost its bias, its second-stage gate X2 floated, and the output stage drove OPOUT high: a 1 ms transient after power-up gave the sensor 66 uA at tt, drifting, while the operating point said zero. A static pull-up on X2 was ruled out, because it must source about 1.7 uA to follow a 10 us VDDH ramp, and with bias present that current costs span_high through the input offset. A PMOS clamp (XMCL) now holds X2 at VDDH, switched by a detector on the op-amp's own cascode bias (XMD against a stack of three long NMOS gates). The pins bench gives 0.13 to 0.14 uA with IREF open and 0.14 to 0.54 uA with VREF open over the three corners, and the clamp costs 26 uW at tt.

**Level-shifter undershoot.** On the falling edge of RESET, RST5B undershot to -0.53 to -0.57 V for about 0.2 ns: the falling OUT pulled it down through the cross-coupled gate capacitance while nothing held it, and MN1's gate edge added to it. That forward-biased MN1's drain and put 6.03 V gate-source on MP2 at ff_hot. Three designs were tried (doc/attempts). Make-before-break input inverters lost a race between two inverters by about 1 ns. NMOS keepers cut the undershoot to 0.13 V but left the input edge kicking the high output 66 mV over VDDH. The shifter now has the keepers, a 90 kOhm resistor feeding the pull-ups, an input filter and smaller pull-downs, which leaves 0.07 to 0.14 V of undershoot and a worst gate-source 13 to 17 mV over 5.5 V wherever VDDH is 5.5 V (the corners and crossings). At that supply a rail-to-rail gate already holds 5.5 V at rest, so the row stays open. The latch flips down to VDDL 0.96 to 1.16 V over the corners and crossings, against 0.79 to 0.98 V before.

**Level-shifter cascodes and the operating point.** Cascodes on VDDL between the pull-downs and the outputs brought the gate-source to 5.508 V, but together with the keepers the trim bench's operating point (gmin 1e-16 S) failed at ss_cold, 1.05 kOhm, sample 8, through every homotopy. The node between a pull-down and its cascode is defined only by leakage when both are off. Without either the cascodes or the keepers the same sample converged, so the cascodes went.

## Benches and measurements

**Trapezoidal ringing after release.** After RESET fell, the time step collapsed to about 30 ps with a third of the points rejected, because the trapezoidal rule rang on the stiff gate and VB nodes, and 2 us of the power bench took over 10 minutes. Every transient bench now uses Gear integration, and the 40 us of the power bench take about 5 s. The DAC's settling bench met the same false tail (nanoamps into CAC for tens of microseconds).

**gmin set from .control.** An `option gmin=1e-16` command in the control block left the devices at the default 1e-12 S: a forced 1 mV on HOLD drew 2e-15 A through two junctions. gmin is now an `.option` card in every deck that releases the gate.

**Vectors lost between analyses.** A vector made with `let` after an analysis belongs to that analysis's plot, and the next analysis hides it, so the code search compared against a missing vector with only a warning. The search keeps its vectors in the const plot, and the runner treats ngspice's checkvalid warning as an error, as the sign-off command does.

**Tian's formula at low frequency.** The current-injection probe current underflowed near 1e-10 Hz at ss_cold, and the division by it failed. The combination is written multiplied through by that current.

**Noise of fully-on switches.** Besides the reset switch, the on DAC switches (fully-on nfet_g5v0d10v5) have negative channel noise in the kit, which ngspice writes as nan for the device and subtracts from the total. The noise benches sum the per-device terms, leave out those terms by name, and check that the released sum agrees with ngspice's total within 1 %.

**Power-up settling under reset.** With RESET high for 10 us after power-up the current was still 19 to 47 % low: CAC's charge leaves HOLD through the switch into VB, where only the DAC sink can take it, and the rest settles with a time constant of at least 16 RFB CAC (2.9 us). RESET is now held at least 50 us after power-up and after every code change, and the codestep bench holds the shortest pulse to the settled point.

**Released operating point.** With RESET low the gate hangs on the pseudo-resistor, 1.7e15 Ohm at tt and about 1e17 Ohm at ss_cold, and ngspice resolves the current at HOLD only to about 1e-18 A (a forced HOLD at VB returns -4.3e-19 A, and a lone off switch at zero drain-source voltage 1.7e-18 A). The plain released operating point put the gate up to 0.3 mV from VB at tt, 2.3 mV of sensor drop in one trim sample, and at ss_cold it failed every homotopy and fell back to a transient one that left the gate 0.9 V off in the loop bench. Tighter abstol, reltol and vntol, a lower pivtol, KLU and a nodeset on the gate did not help. The trim bench now adds 1.67e11 Ohm (10 s over CAC) from the gate to VB, so its released point is the gate's level 10 s after release, resolved to nanovolts at every corner. The noise and loop benches hold the gate at VB at DC with a 1e30 H inductor, which is open at every frequency they analyse.

**Schematic runs of the op-amp bench.** The op-amp's check configuration sets wire=0 on its rows, because the extraction brings its own wire loads, and `signoff sim --schematic` applies the rows' values as well. The first schematic figures therefore ran without the estimated loads. Schematic runs of benches/blocks/opamp_ac.sp under `signoff sim` pass `--at wire=1`.

**Trim bench on the extracted shifter.** With the shifter simulated from its extraction, the held operating point at the pre-trim code fell back to a transient one at ss_cold for two of the ten samples at each sensor (samples 6 and 9 when the row was listed as pending, samples 6 and 7 on the layout of this fix). The extracted shifter renumbers the kit's mismatch draws, so every sample is a new part, and with the shifter's schematic all ten converged. Batch ngspice fails on the generated decks in the same way as the bench. With `set ngdebug` the log shows dynamic gmin stepping reaching the deck's gmin of 1e-16 S, after which the last Newton pass, which takes that 1e-16 S off every node's diagonal, fails within 500 iterations. True gmin stepping then stalls between 1.0009e-16 and 1.025e-16 S, and source stepping fails too. The node that moves in that pass is RP's middle node. Under reset it sits at 0.31 V with 1e-16 S to ground and at 0.77 V with 1e-18 S, against VB at 0.77 V, so it sees about as much conductance as the step removes. A 1e-17 S resistor from that node to VB alone lets the same pass converge (sample 6 at 1.05 kOhm, batch ngspice on the generated deck). A shunt of 1e-18 S with gmin left at 1e-16 S only moved the failures to samples 7 and 10.

The trim deck now has gmin at 1e-18 S and rshunt at 1e18 Ohm. Gmin stepping then ends at the shunt's own conductance, so its last pass repeats a step that has converged. Over seeds 1 to 40 at both sensors the first held operating point converges on all 80 samples, against 36 of 40 over seeds 1 to 20 before, and the held current of every sample that converged before is unchanged to seven digits. Every ten-sample run of trim_error at the three corners now converges (`signoff sim signoff/cobias.toml trim --corner C --at rs=R -j 2`), and doc/trim_samples.md gives 120 more samples at ss_cold. The shunt moves the released gate by under 1 uV. Note that it also resolves a node with no DC path at all, which the bench would otherwise report as a failed operating point, so such a node is left to LVS and to the benches that run without a shunt. An operating point that still falls back to a transient one fails the bench.

**RP read with rounding.** The model bench's check that RP seen from HOLD does not move with gmin failed at ss_cold on the extracted shifter (7.297e15 Ohm at 1e-20 S against 7.468e15 Ohm at 1e-22 S), while the shifter's schematic read 7.407e15 and 7.414e15 Ohm. On the layout of this fix the same run stopped earlier, on a "singular matrix" warning in the code search at 1e-20 S. RP was read as the real part of the current of a source between HOLD and VB at 1 nHz. That current carried several 1e-18 S of rounding from ngspice's solve, and the rounding followed the matrix order, which the extracted shifter changes. At ss_cold on the extracted shifter the reading was 1.3531e-16 S at gmin 1e-20 S and 1.3312e-16 S at 1.001e-20 S, and KLU gave 1.2973e-16 S, while the operating points differed only on RP's middle node. RST5 stayed at 2.2e-13 V, so the reset switch's off conductance did not move. The schematic shifter read 1.34875e-16 S at both values of gmin.

benches/model/rp_hold.sp now sets HOLD's DC offset through a 1e30 H inductor and reads the admittance as the inverse of HOLD's voltage under a 1 A AC current. That reads 1.34866e-16 S on both netlists and at both 1e-20 and 1.001e-20 S, and 1.35300e-16 S at 1e-22 S. The remaining 0.32 % is RP's middle node, which the 1e-18 S shunt drags to 0.128 V (0.122 V at 1e-22 S) against VB at 0.778 V. RP's own devices showed about 3e-18 S each at ss_cold under reset, so the pair is about 1 % of what HOLD sees there. The model bench now meets model_noise at every corner (`signoff sim signoff/cobias.toml model --corner C -j 2`). RP reads 7.415e15 and 7.391e15 Ohm at ss_cold and 1.158e14 Ohm at tt.

**Out-of-range index in ngspice.** Element 9 of a nine-element vector reads as element 8, with no error or warning, so a short list of operating points would still have given a plausible code step. benches/step.spice checks the length of its current vector and the sign of the full scale, and otherwise leaves its figures unset, so the run fails. tests/test_step.py holds both cases.

**Operating points of the extracted DAC.** With ngspice's default solver each operating point of the extracted DAC (about 5,600 devices) took 11 s, so the nine points of the step bench took 2 minutes a run. KLU solves them in 0.7 s to the same six digits, and the step bench sets it (the bench has no .noise).

**RP run and the NBIAS strap.** With the DAC's strap drawn as res_high_po_0p69 at l = 1.07, the model bench's RP run at gmin 1e-22 stopped at ss_cold on ngspice's "singular matrix" warning, at the inner source nodes of bit 4's stack during the code search, and model_noise had no value there. At l = 1.2, and with the former w = 1, l = 2 bar, the same run is clean and gives the same figures. The strap carries no DC current, so its length cannot move the operating point, and the warning comes from the pivoting at that gmin. The strap stays at l = 1.2. This is still open: the RP run depends on the matrix's values at 1e-22 S, and another change to the netlist can trip it again.

## Layout

**Abutted cascode units.** The four single-finger cascode units of each row were first placed ring on ring, at the generator's cell boundary. Magic's DRC found the high-voltage n-tip implants of neighbouring NMOS units closer than 0.7 um (hvntm.2) and the contact rows of the shared ring sides 0.05 um apart (mcon.2, met1.2). Every unit now has its own ring, 0.8 um from the next, and the PMOS units sit in one n-well painted over the group.

**Pair ring contacted on three sides.** With metal asked for on the top and right sides of the input pair's ring, the generator put contact cuts too close together at the corners (mcon.2) and left a metal1 sliver. Only the top side is contacted now, and a metal1 bar takes it to the VSS strip.

**Metal3 beside the Miller capacitors.** The X2 via landings under the XM5 gates and the ON riser beside the capacitors were 1.0 to 1.3 um from the MIM layer, which keeps 1.34 um from unrelated metal3 (capm.11). The X2 bar moved up and the three risers moved right.

**Feedback resistor in LVS.** Magic extracts the generator's 2.85 um bar as sky130_fd_pr__res_high_po_2p85, and netgen treats it as another device than the schematic's sky130_fd_pr__res_high_po with w = 2.85, so LVS failed on RFB alone. The schematic now names res_high_po_2p85. The kit's combined models define that cell as res_high_po at w = 2.85, so RFB still gives 3002 Ohm at tt (100 uA on a lone bar, run with the project's former runner cobias/spice.py) and the same 2.35 pA/rtHz of noise at 27 C.

**Vias on the generator's diffusion strips.** The MOS generator draws each source and drain as a 0.23 um metal1 strip, narrower than a via1 with its enclosure, and the first source row had 912 via.5a errors in Magic. The strips are widened to 0.33 um under the vias. The diode links of the replica and the dummies also missed the gate bar on the end strips by 0.05 um, so the bar now spans all six strips.

**Level-shifter outputs coupled in the layout.** In the first drawn shifter the OUT and OUTB risers ran within 0.03 um of each other's metal2, and the two bridges where they cross were 0.38 um wide. The extraction gave 1.69 fF from OUT to OUTB, and at an input edge the lightly loaded output then fell 0.19 V below VSS at tt, against 0.11 V on the schematic (ls_switch through `signoff sim` on the extracted shifter). The same run with that one capacitor taken out of the netlist gave 0.08 V. Every riser now keeps at least 0.37 um from the other net, the drain vias, risers and bridges are at minimum width where they pass it, and OUTB leaves its pull-down under the latch instead of rising past MN1's gate. That leaves 0.86 fF and 0.137 V at tt, well inside the 0.3 V of ls_junction.

**INF beside OUTB.** Taking INF's 0.26 fF to OUT and OUTB out of an extracted shifter's netlist lowered its largest gate-source at ff_hot from 5.516 to 5.512 V (ls_switch through `signoff sim`), against 5.5144 V on the schematic. INF now crosses over to MN1's gate 11.6 um below the OUTB wiring instead of 1.6 um, which gives 5.5138 V. The row ls_gate_source stays open.

**DRC style before the GDS write.** With `drc style drc(full)` set in the script before `gds write`, Magic wrote the core's GDS without the poly-resistor marker (86/20), so RFB extracted as sky130_fd_pr__res_generic_po and LVS failed on it. The core and pseudo-resistor scripts keep Magic's default DRC style, and the full rules run under the sign-off command.

**No substrate ties round the source row, RP and CAC.** The first core had no p-tap within about 100 um of the source row, RP or CAC, and the op-amp's PMOS wells reached 20 to 36 um from the nearest one. The source row and RP now sit in one p-tap ring on VSS, with a notch up round RP, and a second ring encloses CAC and the DAC's site under it. Every op-amp device already sat in its own guard ring, so the op-amp gets ties along its left and top edges and one under XM5's well rather than a ring. A scan of the GDS with KLayout, run outside the project, now finds every diffusion within 15 um of a tap of its own kind and every n-well border within 15 um of a substrate tie, 15 um being the kit's latch-up spacing. The notch and the ring's side under RP carry no metal1, so that HOLD and VB cross them in metal1.

**Input pair without end dummies.** The pair's outer fingers both belonged to XM1, so the edge effects fell on XM1 alone. A dummy finger now sits at each end with its gate, source and drain on TAIL, and netgen drops both. The op-amp's figures in layout/opamp_check.toml moved by at most 2 kHz of unity-gain frequency.

**A site check that saw no metal2.** The core script's check that the column of the DAC's OUT holds no metal2 first asked Magic for `*metal2`, which selects nothing, so it passed with a metal2 square painted into the column. It now asks for metal2, via1 and via2, and stops on that square, as the other site checks stop on metal1 in the switch's site, n-well within 4.5 um of it, and poly or n-well in the DAC's site.

**Mirror samples drawn anew.** The two dummy fingers and the new ties renumber the extracted devices, so each mismatch sample of signoff/cobias_core.toml falls on other devices. The five samples moved from -0.55 to 3.86 % to -0.89 to 4.71 %, while the nominal point stayed at 1.7214 % (`signoff sim signoff/cobias_core.toml mirror --corner tt --samples 0` before and after).

**Switch site under CAC (open).** The reset switch's site, x 164.5 to 190.0 and y 122.7 to 134.5, reaches 5.5 um into CAC's bottom row, which begins at y 129.03 (the top plates' metal4), 129.53 (the bottom plate's metal3, on FB) and 129.73 (the MIM layer). CAC keeps its place, so the site is free of every core shape only below y 129.03, apart from the HOLD bar, and free of every layer below metal3 over its whole height. Metal3 of the switch must keep 1.34 um from the MIM layer (capm.11), and no via2 may sit under it. The column that the DAC's OUT was to drop through on metal2 (x 162.5 to 164.5) also holds the GATE pad (y 125.5 to 126.5), so OUT must leave metal2 between y 126.5 and the VB pad. The core keeps metal1 free in that column from the VB pad up to y 134.5 for that step. The core script checks all of these.

**DAC tap rows beside the gate contacts.** The first tap rows sat 0.55 um above the diffusion of the DAC's contact rows, 0.19 um from the poly contacts, and the script's DRC reported 405 errors, nearly all licon.9 (poly contact to the tap's p-implant, 0.235 um). The taps now keep 0.6 um from that diffusion. The first ring also ran its side contacts into the corners (licon.7, li.5, then licon.1 slivers and mcon.2), so the contacts of the bottom and top sides stop 0.12 um and those of the left and right sides 0.45 um from the ends.

## Sign-off command

**DAC block benches with their own include.** A deck that includes circuits/cobias_dac.spice got the DAC's helper subcircuits (leg and sink) twice under `signoff sim`: the command drops the deck's copy of the cell but keeps its helpers, and supplies them again with the cell. ngspice then failed on the sink's parameters. The DAC benches include circuits/cobias.spice, whose subcircuits are no cells, and take the DAC from the command.

**Magic timestamps.** The core script rewrote every cell in memory, including the op-amp's and pseudo-resistor's cells that their own scripts had written moments before. When those scripts crossed a second boundary, Magic reported writing out-of-date timestamps, which `make layout` takes for an error. The core script now writes only its own cells.

**Model without the drain's feedback.** The first model divided the gate-held MCS noise by 1 + T alone and read about 5 % high in the MCS term. The drain drives the gate back through Cgd, a local loop around MCS that the gate-held noise run does not have. The model bench now measures k = (CAC + Cg)/(CAC + Cg with IOUT held) at the ports (1.04 to 1.06) and divides the MCS and op-amp terms by k(1 + T) as well.

**Equation (2) as printed.** With 4kT/RFB taken whole, the RFB term is 7 to 11 % high over the corners (2.35 against 2.16 pA/rtHz at tt), because T is only 6.5 to 14. The model keeps the factor |T/(1 + T)|^2, and the bench prints the error of the printed form apart (paper_error_pct, 5.6 to 7.8 %).

**DAC block runs without HSPICE compatibility.** Run without `ngbehavior=hsa`, the DAC legs came out with a 12.7 uA fixed leg and bits 2 to 7 about 10 % high at tt, and the mirror search found code 144 instead of 175. The kit's subcircuits take their parameters differently in the two modes. Every run folder of the model bench now gets the same start-up lines as the sign-off command's runs.

**Seed and mismatch switch.** ngspice keeps the first `.option seed` of a deck but the last `.param`, so a header's own seed would have overridden a sample's. The DAC's sampled runs put the seed before the header and `MC_MM_SWITCH=1` after it, and a test shows that a header seed does not change sample 1.

**RP at low gmin.** With gmin at 1e-20, every operating point at ss_cold fell back to a transient one, and the search returned codes 224 and 255, because RP's middle node and the idle DAC stacks see less than 1e-16 S. The RP runs add rshunt = 1e18 (1e-18 S from every node to ground), 0.74 % of RP's conductance at ss_cold, and fail above 1 %. The shunt stalled the released transient at a DAC stack ("Timestep too small", then 26 minutes), so the transients run without it and stop with an error when they end early. Their largest step is a 400th of the run, because at a 40th the level shifter failed at the release edge.

**Leak check below meas resolution.** meas keeps seven digits, which hid the 1 fA difference between the two released transients. Both are written with wrdata and differenced in Python. ngspice's warnings on stderr also broke a figure line once, so the two streams go to separate files.

**MIM coupling in Magic's extraction.** Magic's extraction with the kit's deck counts the metal4 over metal3 above each MIM top plate as coupling between the plates, which the top plate screens in silicon. A lone 28.7 um unit extracts with 72.43 fF between its plates, so the core's extraction holds 2.61 pF too much from HOLD to FB (4.3 % of CAC) and 0.22 pF too much from X2 to OPOUT. This is a defect of the extraction deck, not of the layout. Every row that hangs on CAC holds on the plain extraction and on a copy without that coupling (mimcheck/strip.py, `make mimcheck`), so no row stays open for it. A row met only on the plain extraction would stay open in signoff/pending with a reason that starts with 'tool:'. The plain extraction lengthens the shortest 10 fA refresh interval from 4.86 to 5.09 s (ff_hot) and adds up to 0.35 degrees of gate margin. doc/mimcheck.md gives both sets of figures and the commands.

**Mismatch samples at one corner.** The DAC's code-step row with `samples = 3` and no corner list ran its three samples at tt and nothing at ss_cold or ff_hot, while the spec check's corners item still passed with all three. The row now names its corners, which runs the samples at each of them.

**Trim held over temperature.** The trim is run once in production, at 27 C, 5.0 V and 1.8 V, and the code is then held over 0 to 85 C, but every trim bench searched the code at the corner it judged. With the code held (trim_held), the drop moved by -7.8 to -9.9 mV at 0 C and +15.3 to +18.9 mV at 85 C at the three corners. Three causes were found and mended in turn. Each step was run with signoff sim trim_held on the core's extraction, nominal and 5 mismatch samples at tt, ss_cold and ff_hot, unless noted:
- The DAC's unit stacks of 13 series 2 um gates drifted by +617 to +847 ppm/K against the reference diode of four single 5/2 um devices. The diode is now made of 136 unit stacks, drawn as two chains of 68, and the DAC's own tempco row gives 0.02 to 0.03 % over 0 to 85 C. That left +2.46 mV nominal (ss_cold, 1.05 kOhm) and -2.14 to +3.45 mV over the samples in .ci/run at f262ded. A reference of 178 stacks of 17 gates, whose longer stacks turn the DAC's drift negative, gave 2.65 mV at ss_cold over the samples at 1.7 times the area, and was not kept.
- MCS sat at 1.58 V source-drain and the diode-connected replica at its gate-source, which falls about 90 mV as it warms, so their ratio rose by 0.3 to 0.5 % from 27 to 85 C near weak inversion at L = 2 um. Each MCS unit and the replica now drive through a PMOS cascode (w = 125, l = 1, gate on VSS) in the unit's n-well, which holds both drains at 1.29 V (tt), and the core has a second row for them. On the drawn core the nominal rows were met (-1.08 to +1.29 mV), but one sample gave -2.26 mV (ss_cold, 1.75 kOhm), and the mirror_mismatch row fell to -2.11 % at tt. The cascodes had removed the +1.7 % offset between MCS and the replica, which had kept the mirror row's samples inside its window.
- The spread that was left came mostly from the op-amp's offset. S less VREF ran from -1.27 to +1.65 mV over the mirror row's samples and moved the ratio by about 1.4 % per mV, and the sample that was 7.1 % off at ss_cold lost 0.5 % of it by 85 C, because gm/Id falls as MCS warms. The op-amp's PMOS mirror load (XM3, XM4) is now 80 um2 a device at the same W/L, up from 20 um2, which on the core's schematic cut the mirror row's sigma from 1.54 to 1.02 %. With the drawn core and op-amp, `make signoff` gives trim_held -1.09 to +1.28 mV, trim_held_mismatch -1.30 to +1.77 mV (ff_hot, 1.75 kOhm, sample 2) and mirror_mismatch -1.49 to +1.34 %, with noise at 10 kHz 2.10 to 2.68 pA/rtHz and the TIA's margin at least 70.4 degrees.
