v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=drain}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=g0_0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=g1_0}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=g1_1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=g2_0}
C {ipin.sym} -400 40 0 0 {name=p7 lab=g2_1}
C {ipin.sym} -400 80 0 0 {name=p8 lab=g2_2}
C {ipin.sym} -400 120 0 0 {name=p9 lab=g2_3}
C {ipin.sym} -400 160 0 0 {name=p10 lab=g3_0}
C {ipin.sym} -400 200 0 0 {name=p11 lab=g3_1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=g3_2}
C {ipin.sym} -400 280 0 0 {name=p13 lab=g3_3}
C {ipin.sym} -400 320 0 0 {name=p14 lab=g3_4}
C {ipin.sym} -400 360 0 0 {name=p15 lab=g3_5}
C {ipin.sym} -400 400 0 0 {name=p16 lab=g3_6}
C {ipin.sym} -400 440 0 0 {name=p17 lab=g3_7}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=g0_0}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=drain}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {unit R_on about 370 ohm extracted at tt, so code 15 gives about 25 ohm; wider costs code span, narrower costs efficiency} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=g1_0}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=drain}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=g1_1}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=drain}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=g2_0}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=drain}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=g2_1}
C {lab_pin.sym} 820 -30 0 0 {name=l24 lab=drain}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l27 lab=g2_2}
C {lab_pin.sym} 1020 -30 0 0 {name=l28 lab=drain}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=g2_3}
C {lab_pin.sym} 1220 -30 0 0 {name=l32 lab=drain}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M7 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l35 lab=g3_0}
C {lab_pin.sym} 1420 -30 0 0 {name=l36 lab=drain}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M8 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=g3_1}
C {lab_pin.sym} 1620 -30 0 0 {name=l40 lab=drain}
C {lab_pin.sym} 1620 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M9 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l43 lab=g3_2}
C {lab_pin.sym} 1820 -30 0 0 {name=l44 lab=drain}
C {lab_pin.sym} 1820 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M10 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l47 lab=g3_3}
C {lab_pin.sym} 2020 -30 0 0 {name=l48 lab=drain}
C {lab_pin.sym} 2020 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M11 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l51 lab=g3_4}
C {lab_pin.sym} 2220 -30 0 0 {name=l52 lab=drain}
C {lab_pin.sym} 2220 30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M12 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l55 lab=g3_5}
C {lab_pin.sym} 2420 -30 0 0 {name=l56 lab=drain}
C {lab_pin.sym} 2420 30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M13 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l59 lab=g3_6}
C {lab_pin.sym} 2620 -30 0 0 {name=l60 lab=drain}
C {lab_pin.sym} 2620 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M14 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l63 lab=g3_7}
C {lab_pin.sym} 2820 -30 0 0 {name=l64 lab=drain}
C {lab_pin.sym} 2820 30 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l66 lab=vss}
T {one unit per gate net, each its own instance with its own diffusions} 0 80 0 0 0.2 0.2 {}
