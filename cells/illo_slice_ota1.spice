* ILLO transconductor slice, OTA1 form: the output form with only the output that loads X
.subckt illo_slice_ota1 vdd vss inp inn out tail vcasp vcasn vfold vcasf params: units=45

* degenerated input pair, as the output form
xinp da inp sp vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=4 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xinn db inn sn vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=4 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xrp sp tail vss sky130_fd_pr__res_high_po_0p35 l={(480e3/units-717.5)*0.3262/325-0.247}
xrn sn tail vss sky130_fd_pr__res_high_po_0p35 l={(480e3/units-717.5)*0.3262/325-0.247}

* X node capacitor
* Gate oxide on inn sets the OTA1 loop's crossover below the mirror poles, since the short input pair
* loads X far less than a copy's poles allow. It is the same lvt gate oxide as the op-amp's lead, which
* cancels its lag at 250 kHz. W 1.0 a unit pays for the slower mirror poles (0.72 left 57 degrees).
xcx vss inn vss vss sky130_fd_pr__nfet_01v8_lvt w={units*1.0} l=8.5 ad={0.29*units*1.0} as={0.29*units*1.0} pd={2*(units*1.0+0.58)} ps={2*(units*1.0+0.58)}

* fold sources and cascodes
xfa da vfold vdd vdd sky130_fd_pr__pfet_01v8 w={units*1.34} l=10 ad={0.29*units*1.34} as={0.29*units*1.34} pd={2*(units*1.34+0.58)} ps={2*(units*1.34+0.58)}
xfb db vfold vdd vdd sky130_fd_pr__pfet_01v8 w={units*1.34} l=10 ad={0.29*units*1.34} as={0.29*units*1.34} pd={2*(units*1.34+0.58)} ps={2*(units*1.34+0.58)}
xfa_cas na vcasf da vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=1 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xfb_cas nb vcasf db vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=1 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}

* nmos mirror a
* Every dropped copy keeps its gate as a stand-in with drain and source on the rail, at 0.8 of the
* width, because a gate with no channel current carries 1.22 to 1.26 times the capacitance of a
* saturated one. The mirror nodes then carry the output form's load and its poles.
xna_diode na_s na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xna_diode_cas na vcasn na_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_out na_out_s na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xna_out_cas out vcasn na_out_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_feed_gate vss na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0784*units)} l=3.92 ad={0.29*max(0.42,0.0784*units)} as={0.29*max(0.42,0.0784*units)} pd={2*(max(0.42,0.0784*units)+0.58)} ps={2*(max(0.42,0.0784*units)+0.58)}
xna_dummy vss na vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0784*units)} l=3.92 ad={0.29*max(0.42,0.0784*units)} as={0.29*max(0.42,0.0784*units)} pd={2*(max(0.42,0.0784*units)+0.58)} ps={2*(max(0.42,0.0784*units)+0.58)}

* nmos mirror b
xnb_diode nb_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_diode_cas nb vcasn nb_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_feed nb_feed_s nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.098*units)} l=3.92 ad={0.29*max(0.42,0.098*units)} as={0.29*max(0.42,0.098*units)} pd={2*(max(0.42,0.098*units)+0.58)} ps={2*(max(0.42,0.098*units)+0.58)}
xnb_feed_cas pb vcasn nb_feed_s vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_outn1_gate vss nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0784*units)} l=3.92 ad={0.29*max(0.42,0.0784*units)} as={0.29*max(0.42,0.0784*units)} pd={2*(max(0.42,0.0784*units)+0.58)} ps={2*(max(0.42,0.0784*units)+0.58)}
xnb_outn2_gate vss nb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.0784*units)} l=3.92 ad={0.29*max(0.42,0.0784*units)} as={0.29*max(0.42,0.0784*units)} pd={2*(max(0.42,0.0784*units)+0.58)} ps={2*(max(0.42,0.0784*units)+0.58)}

* pmos mirror b
* Regular pfet mirror devices under lvt cascodes, sized as the output form.
xpb_diode pb_s pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpb_diode_cas pb vcasp pb_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_out pb_out_s pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.16*units)} l=3.16 ad={0.29*max(0.42,0.16*units)} as={0.29*max(0.42,0.16*units)} pd={2*(max(0.42,0.16*units)+0.58)} ps={2*(max(0.42,0.16*units)+0.58)}
xpb_out_cas out vcasp pb_out_s vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_dummy vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.42,0.128*units)} l=3.16 ad={0.29*max(0.42,0.128*units)} as={0.29*max(0.42,0.128*units)} pd={2*(max(0.42,0.128*units)+0.58)} ps={2*(max(0.42,0.128*units)+0.58)}

.ends illo_slice_ota1
