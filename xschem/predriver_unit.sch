v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=car_b}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=bit_b}
C {opin.sym} -400 -40 0 0 {name=p5 lab=gate}
T {NOR2 OF THE INVERTED CARRIER TRUNK AND THE INVERTED LATCHED BIT, DRIVING THE SWITCH GATE. NO LATCH, NO CLOCK, NO CLEAR.} 0 -300 0 0 0.2 0.2 {}
T {A unit whose bit is 0 holds its gate low through Mnb: only the gates of its carrier pair are charged each cycle.} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_Mpb_g lab=bit_b}
C {lab_pin.sym} 20 30 0 0 {name=l_Mpb_d lab=mid}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mpb_s lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Mpb_b lab=vdd}
T {bit pfet, static at vdd, wide so that the carrier pfet sets the stack} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mpa L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l_Mpa_g lab=car_b}
C {lab_pin.sym} 20 180 0 0 {name=l_Mpa_d lab=gate}
C {lab_pin.sym} 20 120 0 0 {name=l_Mpa_s lab=mid}
C {lab_pin.sym} 20 150 0 0 {name=l_Mpa_b lab=vdd}
T {carrier pfet at the output, small: it loads the trunk, and the gate rise at turn-on can be slow} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mna L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l_Mna_g lab=car_b}
C {lab_pin.sym} 20 270 0 0 {name=l_Mna_d lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l_Mna_s lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l_Mna_b lab=vss}
T {carrier nfet, above minimum: its threshold mismatch sets the spread of the gate fall, which ends the drain current} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l_Mnb_g lab=bit_b}
C {lab_pin.sym} 320 270 0 0 {name=l_Mnb_d lab=gate}
C {lab_pin.sym} 320 330 0 0 {name=l_Mnb_s lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l_Mnb_b lab=vss}
T {bit nfet, static: holds the gate low at bit 0} 340 290 0 0 0.2 0.2 {}
