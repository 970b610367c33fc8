v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=car}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=code}
C {opin.sym} -400 -40 0 0 {name=p5 lab=gate}
T {NAND2 OF THE CARRIER TRUNK AND THE LATCHED BIT, THEN THE OUTPUT INVERTER. NO LATCH, NO CLOCK, NO CLEAR.} 0 -300 0 0 0.2 0.2 {}
T {A unit whose bit is 0 holds nb high and its gate low: only the gate of its carrier nfet is charged each cycle.} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpa L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=car}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {carrier pfet, above minimum for the spread of the gate fall} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=code}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {bit pfet, static} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mna L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=car}
C {lab_pin.sym} 20 120 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {carrier nfet, three times minimum: its threshold mismatch sets the spread of the gate rise} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mnb L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=code}
C {lab_pin.sym} 20 270 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {bit nfet, static, at vss} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mop L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 720 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=vdd}
T {output pfet: gate rise at slow cold corners} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mon L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 720 120 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 720 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l24 lab=vss}
T {output nfet, above minimum for the spread of the gate fall} 740 140 0 0 0.2 0.2 {}
