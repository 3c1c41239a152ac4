* ILLO transconductor slice: every width scales with units, so every size runs at one current density
.subckt illo_slice vdd vss inp inn outp outn1 outn2 tail vcasp vcasn params: units=1

* input pair
* Two L=14 devices in series act as one L=28 device. A single device stops at L=20, where gm/Id is near 9.2
* instead of the 8 that 0.89 uS at 0.111 uA needs.
xinp_0 da inp sp1 vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=14 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xinp_1 sp1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=14 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xinn_0 db inn sn1 vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=14 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xinn_1 sn1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={units*0.42} l=14 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}

* pmos mirror a
* Mirror lengths (2 um here, 3 um in the nmos mirrors) trade matching against the mirror poles, and the
* unity-feedback phase margin of OTA1 in place sets them. The pmos are lvt because the regular pfet leaves
* the pair in triode at slow_cold.
* Cascodes are L 2 at the mirrors' density (W 8 a unit of L, pmos, and 4, nmos). At L 0.5 their DIBL let
* each copy's Vds follow its drain (the diode at da, the feed at na, the outputs at X), and the copies ran
* 0.4 to 0.8% above the diode, which put -300 nA of systematic offset on the filter.
xpa_diode pa_d da vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpa_diode_cas da vcasp pa_d vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpa_outp pa_outp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpa_outp_cas outp vcasp pa_outp vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpa_feed pa_feed da vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpa_feed_cas na vcasp pa_feed vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
* dummy gate, so both mirror nodes carry four gates
xpa_dummy vdd da vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}

* pmos mirror b
xpb_diode pb_d db vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpb_diode_cas db vcasp pb_d vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_outn1 pb_outn1 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpb_outn1_cas outn1 vcasp pb_outn1 vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_outn2 pb_outn2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpb_outn2_cas outn2 vcasp pb_outn2 vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}
xpb_feed pb_feed db vdd vdd sky130_fd_pr__pfet_01v8_lvt w={units*0.42} l=2 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xpb_feed_cas nb vcasp pb_feed vdd sky130_fd_pr__pfet_01v8_lvt w={units*3.36} l=2 ad={0.29*units*3.36} as={0.29*units*3.36} pd={2*(units*3.36+0.58)} ps={2*(units*3.36+0.58)}

* nmos mirror a
xna_diode na_d na vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xna_diode_cas na vcasn na_d vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_outn1 na_outn1 na vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xna_outn1_cas outn1 vcasn na_outn1 vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xna_outn2 na_outn2 na vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xna_outn2_cas outn2 vcasn na_outn2 vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}

* nmos mirror b
xnb_diode nb_d nb vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xnb_diode_cas nb vcasn nb_d vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
xnb_outp nb_outp nb vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}
xnb_outp_cas outp vcasn nb_outp vss sky130_fd_pr__nfet_01v8 w={units*1.68} l=2 ad={0.29*units*1.68} as={0.29*units*1.68} pd={2*(units*1.68+0.58)} ps={2*(units*1.68+0.58)}
* dummy gate, so both mirror nodes carry three gates
xnb_dummy vss nb vss vss sky130_fd_pr__nfet_01v8 w={units*0.42} l=3 ad={0.29*units*0.42} as={0.29*units*0.42} pd={2*(units*0.42+0.58)} ps={2*(units*0.42+0.58)}

.ends illo_slice
