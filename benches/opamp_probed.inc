* illo_opamp with a loop break in the Cc return, at the follower end
.subckt illo_opamp_probed vdd vss inp inn out ibias

* bias diode and tail sinks, 2 uA
* Stacks of two L=16 devices act as L=32, past the longest model bin. The area keeps each tail within
* 0.15% of the other, since a tail mismatch reaches the input divided by the low Gm of the pair.
Xbias_a ibias ibias bm vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xbias_b bm ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xtail1_a s1 ibias t1 vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xtail1_b t1 ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xtail2_a s2 ibias t2 vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xtail2_b t2 ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16

* input pair, weak inversion, one tail a side
Xin1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xin2 dm inn s2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 ad=5.8 as=5.8 pd=41.16 ps=41.16

* triode degeneration, about 6.3 uS of Gm, so B = Gm/Cc is 1.57 Mrad/s with the 4 pF Cc
Xdeg1 s1 ng mid vss sky130_fd_pr__nfet_01v8_lvt W=5.26 L=13 ad=1.525 as=1.525 pd=11.68 ps=11.68
Xdeg2 mid ng s2 vss sky130_fd_pr__nfet_01v8_lvt W=5.26 L=13 ad=1.525 as=1.525 pd=11.68 ps=11.68

* source lead
* Gate-oxide capacitors on the sources put a zero at the triode conductance over their capacitance, about
* 8 degrees of lead at 250 kHz. It cancels the lag of node X and OTA2 (-4.7 degrees) and of this
* op-amp's own mirror and pair, and it follows the triode as the X node follows 1/gm1. The area is set
* by the lag bench at tt.
Xlead1 s1 ng s1 vss sky130_fd_pr__nfet_01v8_lvt W=10.6 L=10.6 ad=3.074 as=3.074 pd=22.36 ps=22.36
Xlead2 s2 ng s2 vss sky130_fd_pr__nfet_01v8_lvt W=10.6 L=10.6 ad=3.074 as=3.074 pd=22.36 ps=22.36

* load mirror, bodies on the sources
* W=6 L=6 keeps the mirror pole far enough that its lag moves little with process, at an offset near 3 mV.
* The wide, light
* degeneration leaves Xin2 100 mV in saturation at ss, 1.62 V, 85 C.
Xload1 d1 dm p1 p1 sky130_fd_pr__pfet_01v8_lvt W=6 L=6 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xload2 dm dm p2 p2 sky130_fd_pr__pfet_01v8_lvt W=6 L=6 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xldeg1a p1 vss q1 vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=20 ad=13.92 as=13.92 pd=97.16 ps=97.16
Xldeg1b q1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=20 ad=13.92 as=13.92 pd=97.16 ps=97.16
Xldeg2a p2 vss q2 vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=20 ad=13.92 as=13.92 pd=97.16 ps=97.16
Xldeg2b q2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=20 ad=13.92 as=13.92 pd=97.16 ps=97.16

* degeneration gate bias
* A 2 uA stack like the tails feeds four equal pmos units, and one more unit gives the 0.5 uA of the
* replica diode. A narrow single copy drifted 5% between ss and ff and moved the lead with it.
* The diode sits on the midpoint of the triodes, so their gate follows the sources' common mode.
Xsref_a pb ibias sm vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xsref_b sm ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xpref_a pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xpref_b pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xpref_c pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xpref_d pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xrcopy ng pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
* W=4 L=4 at 0.5 uA sets the triodes' inversion level where the lead varies least over the corners
Xrdio ng ng mid vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* second stage, 6 uA
* Xout runs at the load mirror's density, so d1 sits at dm. The sinks are short for a low Vdsat, because
* oi sits one follower Vsg below the output.
Xout oi d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xsdio sd sd vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsink_a oi sd vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsink_b oi sd vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsink_c oi sd vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* output follower, 6 uA, body on its source
* The OTA2 gates (2.2 pF at code 0 to 2.9 pF at code 31) hang on the follower inside the Miller loop,
* so the op-amp's phase moves by under 0.01 degrees over the codes.
Xfref fb ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xfdio fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xsfeed sd fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xfsrc out fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
* wide and short for a low Vsg, which keeps the sinks on oi in saturation
Xfol vss oi out out sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 ad=17.4 as=17.4 pd=121.16 ps=121.16

* Miller capacitor, 4 pF from the follower output
Xcc miller d1 sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72

* Miller loop break, follower side on +, Cc side on -
vbreak out miller dc 0 ac 0
ibreak vss miller dc 0 ac 0
.ends illo_opamp_probed
