* ILLO transconductor slice, output form: folded, so every copy passes two nmos mirrors and one pmos mirror
.subckt illo_slice vdd vss inp inn outp outn1 outn2 tail vcasp vcasn vfold vcasf params: units=1

* degenerated input pair
* W 0.42 L 4 a unit runs at gm/Id 16, and 475 kOhm a unit in each source brings gm down to 0.97 uS a
* unit, so the pair stays linear over a larger share of its tail and its own lag is small at OTA1's
* crossover. The resistor widens with the root of the units, which keeps the 1-unit slice at the
* minimum width and the 45-unit one within 0.15% matching.
xinp da inp sp vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=4 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xinn db inn sn vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=4 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xrp sp tail vss sky130_fd_pr__res_high_po_0p35 l={(480e3/units-717.5)*0.3262/325-0.247}
xrn sn tail vss sky130_fd_pr__res_high_po_0p35 l={(480e3/units-717.5)*0.3262/325-0.247}

* fold sources, DC only
* Each carries 0.91 of the tail at tt, so the nmos mirrors rest at 0.41 of it and the largest output is
* 0.81 of the tail, where one fold node runs dry. Regular pfet at gm/Id 8 and L 10:
* the gate carries no signal, so the area buys matching without slowing any pole. Slices of 4 units and
* less get 9 to 50% more fold current, because narrow devices sit in another model bin.
xfa da vfold vdd vdd sky130_fd_pr__pfet_01v8 w={units*1.34} l=10 ad={0.29*units*1.34} as={0.29*units*1.34} pd={2*(units*1.34+0.58)} ps={2*(units*1.34+0.58)}
xfb db vfold vdd vdd sky130_fd_pr__pfet_01v8 w={units*1.34} l=10 ad={0.29*units*1.34} as={0.29*units*1.34} pd={2*(units*1.34+0.58)} ps={2*(units*1.34+0.58)}

* fold cascodes
xfa_cas na vcasf da vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=1 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xfb_cas nb vcasf db vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=1 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}

* nmos mirror a
* Narrow and long, so a 45-unit device runs at gm/Id 9.9 (176 mV Vdsat) instead of the 20 that the
* minimum width gives. The area sets the spread of the DC gain, which is widest at -20 C, where the PTAT
* tails run at 0.84 of their 27 C value. OTA1 has the same mirrors, so the slower poles still cancel in
* the integrator and cost OTA1's margin about 4 degrees. Small slices keep the minimum width.
xna_diode na_s na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xna_diode_cas na vcasn na_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_outp na_outp_s na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xna_outp_cas outp vcasn na_outp_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_feed na_feed_s na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xna_feed_cas pa vcasn na_feed_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
* The dummy sits at 0.8 of the width, because a gate with no channel current carries 1.22 to 1.26 times
* the capacitance of a saturated one. The 1-unit slice keeps the minimum width.
xna_dummy vss na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0784*units)} l=3.92 ad={0.29*max(0.42,0.0784*units)} as={0.29*max(0.42,0.0784*units)} pd={2*(max(0.42,0.0784*units)+0.58)} ps={2*(max(0.42,0.0784*units)+0.58)}

* nmos mirror b
xnb_diode nb_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_diode_cas nb vcasn nb_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_outn1 nb_outn1_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_outn1_cas outn1 vcasn nb_outn1_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_outn2 nb_outn2_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_outn2_cas outn2 vcasn nb_outn2_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_feed nb_feed_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_feed_cas pb vcasn nb_feed_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}

* pmos mirror a, sign inversion for the negative outputs
* Regular pfet mirror devices under lvt cascodes: A_VT 5.86 against 10.89 mV um. At gm/Id 7.5 the
* diode sits 1.28 V below vdd at tt, and a lower level would squeeze the nmos feed cascode at slow_cold.
* At L 3.16 the W/L is 9% wider than at L 2.5, which keeps that level.
xpa_diode pa_s pa vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpa_diode_cas pa vcasp pa_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpa_outn1 pa_outn1_s pa vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpa_outn1_cas outn1 vcasp pa_outn1_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpa_outn2 pa_outn2_s pa vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpa_outn2_cas outn2 vcasp pa_outn2_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}

* pmos mirror b, sign inversion for the positive output
xpb_diode pb_s pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpb_diode_cas pb vcasp pb_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_outp pb_outp_s pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpb_outp_cas outp vcasp pb_outp_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_dummy vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.128*units)} l=3.16 ad={0.29*max(0.42,0.128*units)} as={0.29*max(0.42,0.128*units)} pd={2*(max(0.42,0.128*units)+0.58)} ps={2*(max(0.42,0.128*units)+0.58)}

.ends illo_slice
