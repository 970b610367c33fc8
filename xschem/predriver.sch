v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2000 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2000 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -2000 -220 0 0 {name=p3 lab=car}
C {ipin.sym} -2000 -180 0 0 {name=p4 lab=code0}
C {ipin.sym} -2000 -140 0 0 {name=p5 lab=code1}
C {ipin.sym} -2000 -100 0 0 {name=p6 lab=code2}
C {ipin.sym} -2000 -60 0 0 {name=p7 lab=code3}
C {ipin.sym} -2000 -20 0 0 {name=p8 lab=en}
C {opin.sym} -2000 20 0 0 {name=p9 lab=damp}
C {opin.sym} -2000 60 0 0 {name=p10 lab=g0_0}
C {opin.sym} -2000 100 0 0 {name=p11 lab=g1_0}
C {opin.sym} -2000 140 0 0 {name=p12 lab=g1_1}
C {opin.sym} -2000 180 0 0 {name=p13 lab=g2_0}
C {opin.sym} -2000 220 0 0 {name=p14 lab=g2_1}
C {opin.sym} -2000 260 0 0 {name=p15 lab=g2_2}
C {opin.sym} -2000 300 0 0 {name=p16 lab=g2_3}
C {opin.sym} -2000 340 0 0 {name=p17 lab=g3_0}
C {opin.sym} -2000 380 0 0 {name=p18 lab=g3_1}
C {opin.sym} -2000 420 0 0 {name=p19 lab=g3_2}
C {opin.sym} -2000 460 0 0 {name=p20 lab=g3_3}
C {opin.sym} -2000 500 0 0 {name=p21 lab=g3_4}
C {opin.sym} -2000 540 0 0 {name=p22 lab=g3_5}
C {opin.sym} -2000 580 0 0 {name=p23 lab=g3_6}
C {opin.sym} -2000 620 0 0 {name=p24 lab=g3_7}
T {CARRIER PATH AND TRUNK} -300 -420 0 0 0.2 0.2 {}
T {car_b = NAND(car, en): the carrier that the bound times, ungated by the bound; en low holds it high, so nothing toggles} -300 -390 0 0 0.2 0.2 {}
T {car_buf = NOR(car_b, fired) = carrier AND en AND NOT fired = carrier AND NOT damp: the trunk to the 15 units} -300 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=Mp1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=car}
C {lab_pin.sym} -280 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=car_b}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd}
T {keeps the car input small while driving the NOR and the timer} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=Mp1e L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l5 lab=en}
C {lab_pin.sym} -280 -230 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=car_b}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vdd}
T {holds car_b high while en is low, static} -260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=Mn1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l9 lab=car}
C {lab_pin.sym} -280 -130 0 0 {name=l10 lab=car_b}
C {lab_pin.sym} -280 -70 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -280 -100 0 0 {name=l12 lab=vss}
T {as Mp1, in series} -260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mn1e L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} -280 -30 0 0 {name=l14 lab=n1}
C {lab_pin.sym} -280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l16 lab=vss}
T {static, at vss} -260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mp2d L=0.15 W=8.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=fired}
C {lab_pin.sym} 320 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
T {header at vdd, static in normal operation} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Mp2 L=0.15 W=8.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=car_b}
C {lab_pin.sym} 320 -230 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 320 -170 0 0 {name=l23 lab=car_buf}
C {lab_pin.sym} 320 -200 0 0 {name=l24 lab=vdd}
T {drives the trunk's rise: a sharp edge keeps threshold mismatch in the units from turning into skew} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=Mn2 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l25 lab=car_b}
C {lab_pin.sym} 320 -130 0 0 {name=l26 lab=car_buf}
C {lab_pin.sym} 320 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l28 lab=vss}
T {drives the trunk's fall, wide enough to bring the gate duty back to 50 %} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mn2d L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=fired}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=car_buf}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=vss}
T {ends a bounded pulse and holds the trunk low} 340 -10 0 0 0.2 0.2 {}
T {PULSE BOUND} 1000 -420 0 0 0.2 0.2 {}
T {tn charges through Rt while the ungated carrier is high and resets through Mnt while it is low. A high half longer} 1000 -390 0 0 0.2 0.2 {}
T {than the bound takes tn over the detector's threshold: fired rises and ends the trunk's pulse, and damp rises for the soft cap.} 1000 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=Mpt L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l33 lab=car_b}
C {lab_pin.sym} 1020 -330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l35 lab=t_top}
C {lab_pin.sym} 1020 -300 0 0 {name=l36 lab=vdd}
T {on while the carrier is high, small against Rt} 1040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=Rt W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -180 0 0 {name=l37 lab=t_top}
C {lab_pin.sym} 1000 -120 0 0 {name=l38 lab=tn}
C {lab_pin.sym} 980 -150 0 0 {name=l39 lab=vss}
T {res_high_po, about 108 kohm: the bound's time constant with Ct} 1020 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=Ct L=1.0 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l40 lab=tn}
C {lab_pin.sym} 1320 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1320 -120 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1320 -150 0 0 {name=l43 lab=vdd}
T {pfet gate capacitance, inverted over tn's swing: its corners spread far less than a MIM's (18 %)} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mnt L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=car_b}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l47 lab=vss}
T {resets tn within the low half} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mpdet L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l48 lab=tn}
C {lab_pin.sym} 1620 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l50 lab=bound_b}
C {lab_pin.sym} 1620 -300 0 0 {name=l51 lab=vdd}
T {detector, threshold below half supply} 1640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=Mndet L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l52 lab=tn}
C {lab_pin.sym} 1620 -180 0 0 {name=l53 lab=bound_b}
C {lab_pin.sym} 1620 -120 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1620 -150 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=Mpfi L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l56 lab=bound_b}
C {lab_pin.sym} 1920 -330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1920 -270 0 0 {name=l58 lab=fired}
C {lab_pin.sym} 1920 -300 0 0 {name=l59 lab=vdd}
T {fired: gates the trunk's NOR, fast} 1940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=Mnfi L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -150 0 0 {name=l60 lab=bound_b}
C {lab_pin.sym} 1920 -180 0 0 {name=l61 lab=fired}
C {lab_pin.sym} 1920 -120 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1920 -150 0 0 {name=l63 lab=vss}
T {damp = NAND(en, bound_b) = en_b OR bound fired: the soft cap's damping switch} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=Mpda L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l64 lab=en}
C {lab_pin.sym} 2220 -330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2220 -270 0 0 {name=l66 lab=damp}
C {lab_pin.sym} 2220 -300 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=Mpdb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -300 0 0 {name=l68 lab=bound_b}
C {lab_pin.sym} 2520 -330 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2520 -270 0 0 {name=l70 lab=damp}
C {lab_pin.sym} 2520 -300 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=Mnda L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -150 0 0 {name=l72 lab=bound_b}
C {lab_pin.sym} 2220 -180 0 0 {name=l73 lab=damp}
C {lab_pin.sym} 2220 -120 0 0 {name=l74 lab=nd}
C {lab_pin.sym} 2220 -150 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mndb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2220 -30 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 2220 30 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l79 lab=vss}
T {CLEAR AND LATCH CLOCKS} 3000 -420 0 0 0.2 0.2 {}
T {en_b clears the eight head latches at once. The clocks come from the gated trunk, so nothing toggles while en is low.} 3000 -390 0 0 0.2 0.2 {}
T {clk_m (masters open, carrier high) and clk_s (slaves open, carrier low) are cross-coupled NORs: neither rises until the other has fallen.} 3000 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=Mpen L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l80 lab=en}
C {lab_pin.sym} 3020 -330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 -270 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 3020 -300 0 0 {name=l83 lab=vdd}
T {drives the eight clears} 3040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=Mnen L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -150 0 0 {name=l84 lab=en}
C {lab_pin.sym} 3020 -180 0 0 {name=l85 lab=en_b}
C {lab_pin.sym} 3020 -120 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 3020 -150 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=Mpcb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -300 0 0 {name=l88 lab=car_buf}
C {lab_pin.sym} 3320 -330 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3320 -270 0 0 {name=l90 lab=cbn}
C {lab_pin.sym} 3320 -300 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -150 0 0 {name=Mncb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -150 0 0 {name=l92 lab=car_buf}
C {lab_pin.sym} 3320 -180 0 0 {name=l93 lab=cbn}
C {lab_pin.sym} 3320 -120 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 3320 -150 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=Mpm1 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -300 0 0 {name=l96 lab=clk_s}
C {lab_pin.sym} 3620 -330 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3620 -270 0 0 {name=l98 lab=pm}
C {lab_pin.sym} 3620 -300 0 0 {name=l99 lab=vdd}
T {clk_m = NOR(cbn, clk_s); both NORs and the cbn inverter are sized for about 17 fF of drawn clock wire} 3640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=Mpm2 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -200 0 0 {name=l100 lab=cbn}
C {lab_pin.sym} 3620 -230 0 0 {name=l101 lab=pm}
C {lab_pin.sym} 3620 -170 0 0 {name=l102 lab=clk_m}
C {lab_pin.sym} 3620 -200 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=Mnm1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l104 lab=cbn}
C {lab_pin.sym} 3620 -130 0 0 {name=l105 lab=clk_m}
C {lab_pin.sym} 3620 -70 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3620 -100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mnm2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l108 lab=clk_s}
C {lab_pin.sym} 3620 -30 0 0 {name=l109 lab=clk_m}
C {lab_pin.sym} 3620 30 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=Mps1 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 0 {name=l112 lab=clk_m}
C {lab_pin.sym} 3920 -330 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3920 -270 0 0 {name=l114 lab=ps}
C {lab_pin.sym} 3920 -300 0 0 {name=l115 lab=vdd}
T {clk_s = NOR(car_buf, clk_m)} 3940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=Mps2 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -200 0 0 {name=l116 lab=car_buf}
C {lab_pin.sym} 3920 -230 0 0 {name=l117 lab=ps}
C {lab_pin.sym} 3920 -170 0 0 {name=l118 lab=clk_s}
C {lab_pin.sym} 3920 -200 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -100 0 0 {name=Mns1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -100 0 0 {name=l120 lab=car_buf}
C {lab_pin.sym} 3920 -130 0 0 {name=l121 lab=clk_s}
C {lab_pin.sym} 3920 -70 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 3920 -100 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=Mns2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l124 lab=clk_m}
C {lab_pin.sym} 3920 -30 0 0 {name=l125 lab=clk_s}
C {lab_pin.sym} 3920 30 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 3920 0 0 0 {name=l127 lab=vss}
T {HEAD LATCHES: a master per bit, open while the trunk is high, and a slave, open while it is low, so the bits run along} -700 -1700 0 0 0.2 0.2 {}
T {the row as static wires that change only in a low half of the carrier at a code step. Each is written by pull-downs only.} -700 -1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -1400 0 0 {name=Mip0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1400 0 0 {name=l128 lab=code0}
C {lab_pin.sym} -680 -1430 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -680 -1370 0 0 {name=l130 lab=code0_b}
C {lab_pin.sym} -680 -1400 0 0 {name=l131 lab=vdd}
T {minimum} -660 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -1250 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1250 0 0 {name=l132 lab=code0}
C {lab_pin.sym} -680 -1280 0 0 {name=l133 lab=code0_b}
C {lab_pin.sym} -680 -1220 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -680 -1250 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -1250 0 0 {name=Mset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -1250 0 0 {name=l136 lab=code0}
C {lab_pin.sym} -480 -1280 0 0 {name=l137 lab=master0_b}
C {lab_pin.sym} -480 -1220 0 0 {name=l138 lab=master0_write}
C {lab_pin.sym} -480 -1250 0 0 {name=l139 lab=vss}
T {master write, with Mclk beats the keeper} -460 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1250 0 0 {name=Mreset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -1250 0 0 {name=l140 lab=code0_b}
C {lab_pin.sym} -280 -1280 0 0 {name=l141 lab=master0}
C {lab_pin.sym} -280 -1220 0 0 {name=l142 lab=master0_write}
C {lab_pin.sym} -280 -1250 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1100 0 0 {name=Mclk0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -1100 0 0 {name=l144 lab=clk_m}
C {lab_pin.sym} -380 -1130 0 0 {name=l145 lab=master0_write}
C {lab_pin.sym} -380 -1070 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -380 -1100 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1400 0 0 {name=Mkp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -1400 0 0 {name=l148 lab=master0}
C {lab_pin.sym} -80 -1430 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -80 -1370 0 0 {name=l150 lab=master0_b}
C {lab_pin.sym} -80 -1400 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -1250 0 0 {name=Mkn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -1250 0 0 {name=l152 lab=master0}
C {lab_pin.sym} -80 -1280 0 0 {name=l153 lab=master0_b}
C {lab_pin.sym} -80 -1220 0 0 {name=l154 lab=vss}
C {lab_pin.sym} -80 -1250 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1400 0 0 {name=Mfp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -1400 0 0 {name=l156 lab=master0_b}
C {lab_pin.sym} 120 -1430 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 120 -1370 0 0 {name=l158 lab=master0}
C {lab_pin.sym} 120 -1400 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1250 0 0 {name=Mfn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -1250 0 0 {name=l160 lab=master0_b}
C {lab_pin.sym} 120 -1280 0 0 {name=l161 lab=master0}
C {lab_pin.sym} 120 -1220 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 120 -1250 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1100 0 0 {name=Mclr0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -1100 0 0 {name=l164 lab=en_b}
C {lab_pin.sym} 120 -1130 0 0 {name=l165 lab=master0}
C {lab_pin.sym} 120 -1070 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 120 -1100 0 0 {name=l167 lab=vss}
T {clear} 140 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1250 0 0 {name=Msset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -1250 0 0 {name=l168 lab=master0}
C {lab_pin.sym} 320 -1280 0 0 {name=l169 lab=slave0_b}
C {lab_pin.sym} 320 -1220 0 0 {name=l170 lab=slave0_write}
C {lab_pin.sym} 320 -1250 0 0 {name=l171 lab=vss}
T {slave write} 340 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1250 0 0 {name=Msreset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -1250 0 0 {name=l172 lab=master0_b}
C {lab_pin.sym} 520 -1280 0 0 {name=l173 lab=slave0}
C {lab_pin.sym} 520 -1220 0 0 {name=l174 lab=slave0_write}
C {lab_pin.sym} 520 -1250 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1100 0 0 {name=Msclk0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -1100 0 0 {name=l176 lab=clk_s}
C {lab_pin.sym} 420 -1130 0 0 {name=l177 lab=slave0_write}
C {lab_pin.sym} 420 -1070 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 420 -1100 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1400 0 0 {name=Mskp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -1400 0 0 {name=l180 lab=slave0}
C {lab_pin.sym} 720 -1430 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 720 -1370 0 0 {name=l182 lab=slave0_b}
C {lab_pin.sym} 720 -1400 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1250 0 0 {name=Mskn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -1250 0 0 {name=l184 lab=slave0}
C {lab_pin.sym} 720 -1280 0 0 {name=l185 lab=slave0_b}
C {lab_pin.sym} 720 -1220 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 720 -1250 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1400 0 0 {name=Msfp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1400 0 0 {name=l188 lab=slave0_b}
C {lab_pin.sym} 920 -1430 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 920 -1370 0 0 {name=l190 lab=slave0}
C {lab_pin.sym} 920 -1400 0 0 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1250 0 0 {name=Msfn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1250 0 0 {name=l192 lab=slave0_b}
C {lab_pin.sym} 920 -1280 0 0 {name=l193 lab=slave0}
C {lab_pin.sym} 920 -1220 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 920 -1250 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1100 0 0 {name=Msclr0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1100 0 0 {name=l196 lab=en_b}
C {lab_pin.sym} 920 -1130 0 0 {name=l197 lab=slave0}
C {lab_pin.sym} 920 -1070 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 920 -1100 0 0 {name=l199 lab=vss}
T {clear} 940 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1400 0 0 {name=Mbp0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1400 0 0 {name=l200 lab=slave0_b}
C {lab_pin.sym} 1220 -1430 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1220 -1370 0 0 {name=l202 lab=code0_buf}
C {lab_pin.sym} 1220 -1400 0 0 {name=l203 lab=vdd}
T {code buffer for 1 unit input and wire} 1240 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1250 0 0 {name=Mbn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1250 0 0 {name=l204 lab=slave0_b}
C {lab_pin.sym} 1220 -1280 0 0 {name=l205 lab=code0_buf}
C {lab_pin.sym} 1220 -1220 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1220 -1250 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1400 0 0 {name=Mip1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -1400 0 0 {name=l208 lab=code1}
C {lab_pin.sym} 1720 -1430 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1720 -1370 0 0 {name=l210 lab=code1_b}
C {lab_pin.sym} 1720 -1400 0 0 {name=l211 lab=vdd}
T {minimum} 1740 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1250 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -1250 0 0 {name=l212 lab=code1}
C {lab_pin.sym} 1720 -1280 0 0 {name=l213 lab=code1_b}
C {lab_pin.sym} 1720 -1220 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1720 -1250 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1250 0 0 {name=Mset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -1250 0 0 {name=l216 lab=code1}
C {lab_pin.sym} 1920 -1280 0 0 {name=l217 lab=master1_b}
C {lab_pin.sym} 1920 -1220 0 0 {name=l218 lab=master1_write}
C {lab_pin.sym} 1920 -1250 0 0 {name=l219 lab=vss}
T {master write, with Mclk beats the keeper} 1940 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1250 0 0 {name=Mreset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -1250 0 0 {name=l220 lab=code1_b}
C {lab_pin.sym} 2120 -1280 0 0 {name=l221 lab=master1}
C {lab_pin.sym} 2120 -1220 0 0 {name=l222 lab=master1_write}
C {lab_pin.sym} 2120 -1250 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1100 0 0 {name=Mclk1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -1100 0 0 {name=l224 lab=clk_m}
C {lab_pin.sym} 2020 -1130 0 0 {name=l225 lab=master1_write}
C {lab_pin.sym} 2020 -1070 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 2020 -1100 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1400 0 0 {name=Mkp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -1400 0 0 {name=l228 lab=master1}
C {lab_pin.sym} 2320 -1430 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2320 -1370 0 0 {name=l230 lab=master1_b}
C {lab_pin.sym} 2320 -1400 0 0 {name=l231 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1250 0 0 {name=Mkn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -1250 0 0 {name=l232 lab=master1}
C {lab_pin.sym} 2320 -1280 0 0 {name=l233 lab=master1_b}
C {lab_pin.sym} 2320 -1220 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 2320 -1250 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1400 0 0 {name=Mfp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1400 0 0 {name=l236 lab=master1_b}
C {lab_pin.sym} 2520 -1430 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2520 -1370 0 0 {name=l238 lab=master1}
C {lab_pin.sym} 2520 -1400 0 0 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1250 0 0 {name=Mfn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1250 0 0 {name=l240 lab=master1_b}
C {lab_pin.sym} 2520 -1280 0 0 {name=l241 lab=master1}
C {lab_pin.sym} 2520 -1220 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 2520 -1250 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1100 0 0 {name=Mclr1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -1100 0 0 {name=l244 lab=en_b}
C {lab_pin.sym} 2520 -1130 0 0 {name=l245 lab=master1}
C {lab_pin.sym} 2520 -1070 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2520 -1100 0 0 {name=l247 lab=vss}
T {clear} 2540 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1250 0 0 {name=Msset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -1250 0 0 {name=l248 lab=master1}
C {lab_pin.sym} 2720 -1280 0 0 {name=l249 lab=slave1_b}
C {lab_pin.sym} 2720 -1220 0 0 {name=l250 lab=slave1_write}
C {lab_pin.sym} 2720 -1250 0 0 {name=l251 lab=vss}
T {slave write} 2740 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1250 0 0 {name=Msreset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -1250 0 0 {name=l252 lab=master1_b}
C {lab_pin.sym} 2920 -1280 0 0 {name=l253 lab=slave1}
C {lab_pin.sym} 2920 -1220 0 0 {name=l254 lab=slave1_write}
C {lab_pin.sym} 2920 -1250 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1100 0 0 {name=Msclk1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -1100 0 0 {name=l256 lab=clk_s}
C {lab_pin.sym} 2820 -1130 0 0 {name=l257 lab=slave1_write}
C {lab_pin.sym} 2820 -1070 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 2820 -1100 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1400 0 0 {name=Mskp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -1400 0 0 {name=l260 lab=slave1}
C {lab_pin.sym} 3120 -1430 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 3120 -1370 0 0 {name=l262 lab=slave1_b}
C {lab_pin.sym} 3120 -1400 0 0 {name=l263 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1250 0 0 {name=Mskn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -1250 0 0 {name=l264 lab=slave1}
C {lab_pin.sym} 3120 -1280 0 0 {name=l265 lab=slave1_b}
C {lab_pin.sym} 3120 -1220 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 3120 -1250 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1400 0 0 {name=Msfp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -1400 0 0 {name=l268 lab=slave1_b}
C {lab_pin.sym} 3320 -1430 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 3320 -1370 0 0 {name=l270 lab=slave1}
C {lab_pin.sym} 3320 -1400 0 0 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1250 0 0 {name=Msfn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -1250 0 0 {name=l272 lab=slave1_b}
C {lab_pin.sym} 3320 -1280 0 0 {name=l273 lab=slave1}
C {lab_pin.sym} 3320 -1220 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 3320 -1250 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1100 0 0 {name=Msclr1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -1100 0 0 {name=l276 lab=en_b}
C {lab_pin.sym} 3320 -1130 0 0 {name=l277 lab=slave1}
C {lab_pin.sym} 3320 -1070 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 3320 -1100 0 0 {name=l279 lab=vss}
T {clear} 3340 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1400 0 0 {name=Mbp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -1400 0 0 {name=l280 lab=slave1_b}
C {lab_pin.sym} 3620 -1430 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 3620 -1370 0 0 {name=l282 lab=code1_buf}
C {lab_pin.sym} 3620 -1400 0 0 {name=l283 lab=vdd}
T {code buffer for 2 unit inputs and wire} 3640 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1250 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -1250 0 0 {name=l284 lab=slave1_b}
C {lab_pin.sym} 3620 -1280 0 0 {name=l285 lab=code1_buf}
C {lab_pin.sym} 3620 -1220 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 3620 -1250 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1400 0 0 {name=Mip2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 -1400 0 0 {name=l288 lab=code2}
C {lab_pin.sym} 4120 -1430 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 4120 -1370 0 0 {name=l290 lab=code2_b}
C {lab_pin.sym} 4120 -1400 0 0 {name=l291 lab=vdd}
T {minimum} 4140 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1250 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 -1250 0 0 {name=l292 lab=code2}
C {lab_pin.sym} 4120 -1280 0 0 {name=l293 lab=code2_b}
C {lab_pin.sym} 4120 -1220 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 4120 -1250 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -1250 0 0 {name=Mset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 -1250 0 0 {name=l296 lab=code2}
C {lab_pin.sym} 4320 -1280 0 0 {name=l297 lab=master2_b}
C {lab_pin.sym} 4320 -1220 0 0 {name=l298 lab=master2_write}
C {lab_pin.sym} 4320 -1250 0 0 {name=l299 lab=vss}
T {master write, with Mclk beats the keeper} 4340 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1250 0 0 {name=Mreset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -1250 0 0 {name=l300 lab=code2_b}
C {lab_pin.sym} 4520 -1280 0 0 {name=l301 lab=master2}
C {lab_pin.sym} 4520 -1220 0 0 {name=l302 lab=master2_write}
C {lab_pin.sym} 4520 -1250 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1100 0 0 {name=Mclk2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -1100 0 0 {name=l304 lab=clk_m}
C {lab_pin.sym} 4420 -1130 0 0 {name=l305 lab=master2_write}
C {lab_pin.sym} 4420 -1070 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 4420 -1100 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -1400 0 0 {name=Mkp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 -1400 0 0 {name=l308 lab=master2}
C {lab_pin.sym} 4720 -1430 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 4720 -1370 0 0 {name=l310 lab=master2_b}
C {lab_pin.sym} 4720 -1400 0 0 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -1250 0 0 {name=Mkn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4680 -1250 0 0 {name=l312 lab=master2}
C {lab_pin.sym} 4720 -1280 0 0 {name=l313 lab=master2_b}
C {lab_pin.sym} 4720 -1220 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 4720 -1250 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -1400 0 0 {name=Mfp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -1400 0 0 {name=l316 lab=master2_b}
C {lab_pin.sym} 4920 -1430 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 4920 -1370 0 0 {name=l318 lab=master2}
C {lab_pin.sym} 4920 -1400 0 0 {name=l319 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -1250 0 0 {name=Mfn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -1250 0 0 {name=l320 lab=master2_b}
C {lab_pin.sym} 4920 -1280 0 0 {name=l321 lab=master2}
C {lab_pin.sym} 4920 -1220 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 4920 -1250 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -1100 0 0 {name=Mclr2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -1100 0 0 {name=l324 lab=en_b}
C {lab_pin.sym} 4920 -1130 0 0 {name=l325 lab=master2}
C {lab_pin.sym} 4920 -1070 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 4920 -1100 0 0 {name=l327 lab=vss}
T {clear} 4940 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -1250 0 0 {name=Msset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -1250 0 0 {name=l328 lab=master2}
C {lab_pin.sym} 5120 -1280 0 0 {name=l329 lab=slave2_b}
C {lab_pin.sym} 5120 -1220 0 0 {name=l330 lab=slave2_write}
C {lab_pin.sym} 5120 -1250 0 0 {name=l331 lab=vss}
T {slave write} 5140 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -1250 0 0 {name=Msreset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 -1250 0 0 {name=l332 lab=master2_b}
C {lab_pin.sym} 5320 -1280 0 0 {name=l333 lab=slave2}
C {lab_pin.sym} 5320 -1220 0 0 {name=l334 lab=slave2_write}
C {lab_pin.sym} 5320 -1250 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -1100 0 0 {name=Msclk2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 -1100 0 0 {name=l336 lab=clk_s}
C {lab_pin.sym} 5220 -1130 0 0 {name=l337 lab=slave2_write}
C {lab_pin.sym} 5220 -1070 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 5220 -1100 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -1400 0 0 {name=Mskp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -1400 0 0 {name=l340 lab=slave2}
C {lab_pin.sym} 5520 -1430 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 5520 -1370 0 0 {name=l342 lab=slave2_b}
C {lab_pin.sym} 5520 -1400 0 0 {name=l343 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -1250 0 0 {name=Mskn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -1250 0 0 {name=l344 lab=slave2}
C {lab_pin.sym} 5520 -1280 0 0 {name=l345 lab=slave2_b}
C {lab_pin.sym} 5520 -1220 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 5520 -1250 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -1400 0 0 {name=Msfp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -1400 0 0 {name=l348 lab=slave2_b}
C {lab_pin.sym} 5720 -1430 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 5720 -1370 0 0 {name=l350 lab=slave2}
C {lab_pin.sym} 5720 -1400 0 0 {name=l351 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -1250 0 0 {name=Msfn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -1250 0 0 {name=l352 lab=slave2_b}
C {lab_pin.sym} 5720 -1280 0 0 {name=l353 lab=slave2}
C {lab_pin.sym} 5720 -1220 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 5720 -1250 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -1100 0 0 {name=Msclr2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -1100 0 0 {name=l356 lab=en_b}
C {lab_pin.sym} 5720 -1130 0 0 {name=l357 lab=slave2}
C {lab_pin.sym} 5720 -1070 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 5720 -1100 0 0 {name=l359 lab=vss}
T {clear} 5740 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -1400 0 0 {name=Mbp2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -1400 0 0 {name=l360 lab=slave2_b}
C {lab_pin.sym} 6020 -1430 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 6020 -1370 0 0 {name=l362 lab=code2_buf}
C {lab_pin.sym} 6020 -1400 0 0 {name=l363 lab=vdd}
T {code buffer for 4 unit inputs and wire} 6040 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -1250 0 0 {name=Mbn2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -1250 0 0 {name=l364 lab=slave2_b}
C {lab_pin.sym} 6020 -1280 0 0 {name=l365 lab=code2_buf}
C {lab_pin.sym} 6020 -1220 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 6020 -1250 0 0 {name=l367 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -1400 0 0 {name=Mip3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -1400 0 0 {name=l368 lab=code3}
C {lab_pin.sym} 6520 -1430 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 6520 -1370 0 0 {name=l370 lab=code3_b}
C {lab_pin.sym} 6520 -1400 0 0 {name=l371 lab=vdd}
T {minimum} 6540 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -1250 0 0 {name=Min3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 -1250 0 0 {name=l372 lab=code3}
C {lab_pin.sym} 6520 -1280 0 0 {name=l373 lab=code3_b}
C {lab_pin.sym} 6520 -1220 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 6520 -1250 0 0 {name=l375 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 -1250 0 0 {name=Mset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6680 -1250 0 0 {name=l376 lab=code3}
C {lab_pin.sym} 6720 -1280 0 0 {name=l377 lab=master3_b}
C {lab_pin.sym} 6720 -1220 0 0 {name=l378 lab=master3_write}
C {lab_pin.sym} 6720 -1250 0 0 {name=l379 lab=vss}
T {master write, with Mclk beats the keeper} 6740 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -1250 0 0 {name=Mreset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6880 -1250 0 0 {name=l380 lab=code3_b}
C {lab_pin.sym} 6920 -1280 0 0 {name=l381 lab=master3}
C {lab_pin.sym} 6920 -1220 0 0 {name=l382 lab=master3_write}
C {lab_pin.sym} 6920 -1250 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -1100 0 0 {name=Mclk3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6780 -1100 0 0 {name=l384 lab=clk_m}
C {lab_pin.sym} 6820 -1130 0 0 {name=l385 lab=master3_write}
C {lab_pin.sym} 6820 -1070 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 6820 -1100 0 0 {name=l387 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -1400 0 0 {name=Mkp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7080 -1400 0 0 {name=l388 lab=master3}
C {lab_pin.sym} 7120 -1430 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 7120 -1370 0 0 {name=l390 lab=master3_b}
C {lab_pin.sym} 7120 -1400 0 0 {name=l391 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7100 -1250 0 0 {name=Mkn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7080 -1250 0 0 {name=l392 lab=master3}
C {lab_pin.sym} 7120 -1280 0 0 {name=l393 lab=master3_b}
C {lab_pin.sym} 7120 -1220 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 7120 -1250 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -1400 0 0 {name=Mfp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7280 -1400 0 0 {name=l396 lab=master3_b}
C {lab_pin.sym} 7320 -1430 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 7320 -1370 0 0 {name=l398 lab=master3}
C {lab_pin.sym} 7320 -1400 0 0 {name=l399 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7300 -1250 0 0 {name=Mfn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7280 -1250 0 0 {name=l400 lab=master3_b}
C {lab_pin.sym} 7320 -1280 0 0 {name=l401 lab=master3}
C {lab_pin.sym} 7320 -1220 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 7320 -1250 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7300 -1100 0 0 {name=Mclr3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7280 -1100 0 0 {name=l404 lab=en_b}
C {lab_pin.sym} 7320 -1130 0 0 {name=l405 lab=master3}
C {lab_pin.sym} 7320 -1070 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 7320 -1100 0 0 {name=l407 lab=vss}
T {clear} 7340 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -1250 0 0 {name=Msset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7480 -1250 0 0 {name=l408 lab=master3}
C {lab_pin.sym} 7520 -1280 0 0 {name=l409 lab=slave3_b}
C {lab_pin.sym} 7520 -1220 0 0 {name=l410 lab=slave3_write}
C {lab_pin.sym} 7520 -1250 0 0 {name=l411 lab=vss}
T {slave write} 7540 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7700 -1250 0 0 {name=Msreset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7680 -1250 0 0 {name=l412 lab=master3_b}
C {lab_pin.sym} 7720 -1280 0 0 {name=l413 lab=slave3}
C {lab_pin.sym} 7720 -1220 0 0 {name=l414 lab=slave3_write}
C {lab_pin.sym} 7720 -1250 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7600 -1100 0 0 {name=Msclk3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7580 -1100 0 0 {name=l416 lab=clk_s}
C {lab_pin.sym} 7620 -1130 0 0 {name=l417 lab=slave3_write}
C {lab_pin.sym} 7620 -1070 0 0 {name=l418 lab=vss}
C {lab_pin.sym} 7620 -1100 0 0 {name=l419 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7900 -1400 0 0 {name=Mskp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 -1400 0 0 {name=l420 lab=slave3}
C {lab_pin.sym} 7920 -1430 0 0 {name=l421 lab=vdd}
C {lab_pin.sym} 7920 -1370 0 0 {name=l422 lab=slave3_b}
C {lab_pin.sym} 7920 -1400 0 0 {name=l423 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7900 -1250 0 0 {name=Mskn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7880 -1250 0 0 {name=l424 lab=slave3}
C {lab_pin.sym} 7920 -1280 0 0 {name=l425 lab=slave3_b}
C {lab_pin.sym} 7920 -1220 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 7920 -1250 0 0 {name=l427 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -1400 0 0 {name=Msfp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 -1400 0 0 {name=l428 lab=slave3_b}
C {lab_pin.sym} 8120 -1430 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 8120 -1370 0 0 {name=l430 lab=slave3}
C {lab_pin.sym} 8120 -1400 0 0 {name=l431 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -1250 0 0 {name=Msfn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 -1250 0 0 {name=l432 lab=slave3_b}
C {lab_pin.sym} 8120 -1280 0 0 {name=l433 lab=slave3}
C {lab_pin.sym} 8120 -1220 0 0 {name=l434 lab=vss}
C {lab_pin.sym} 8120 -1250 0 0 {name=l435 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -1100 0 0 {name=Msclr3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8080 -1100 0 0 {name=l436 lab=en_b}
C {lab_pin.sym} 8120 -1130 0 0 {name=l437 lab=slave3}
C {lab_pin.sym} 8120 -1070 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 8120 -1100 0 0 {name=l439 lab=vss}
T {clear} 8140 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -1400 0 0 {name=Mbp3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 -1400 0 0 {name=l440 lab=slave3_b}
C {lab_pin.sym} 8420 -1430 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 8420 -1370 0 0 {name=l442 lab=code3_buf}
C {lab_pin.sym} 8420 -1400 0 0 {name=l443 lab=vdd}
T {code buffer for 8 unit inputs and wire} 8440 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 -1250 0 0 {name=Mbn3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8380 -1250 0 0 {name=l444 lab=slave3_b}
C {lab_pin.sym} 8420 -1280 0 0 {name=l445 lab=code3_buf}
C {lab_pin.sym} 8420 -1220 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 8420 -1250 0 0 {name=l447 lab=vss}
T {UNITS: 15 identical NAND and inverter pairs, one per switch unit, grouped 1, 2, 4 and 8 by bit} -300 330 0 0 0.2 0.2 {}
C {predriver_unit.sym} -300 500 0 0 {name=x0}
C {lab_pin.sym} -300 410 0 0 {name=l448 lab=vdd}
C {lab_pin.sym} -300 590 0 0 {name=l449 lab=vss}
C {lab_pin.sym} -370 460 0 0 {name=l450 lab=car_buf}
C {lab_pin.sym} -370 540 0 0 {name=l451 lab=code0_buf}
C {lab_pin.sym} -230 500 0 0 {name=l452 lab=g0_0}
C {predriver_unit.sym} -50 500 0 0 {name=x1}
C {lab_pin.sym} -50 410 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} -50 590 0 0 {name=l454 lab=vss}
C {lab_pin.sym} -120 460 0 0 {name=l455 lab=car_buf}
C {lab_pin.sym} -120 540 0 0 {name=l456 lab=code1_buf}
C {lab_pin.sym} 20 500 0 0 {name=l457 lab=g1_0}
C {predriver_unit.sym} 200 500 0 0 {name=x2}
C {lab_pin.sym} 200 410 0 0 {name=l458 lab=vdd}
C {lab_pin.sym} 200 590 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 130 460 0 0 {name=l460 lab=car_buf}
C {lab_pin.sym} 130 540 0 0 {name=l461 lab=code1_buf}
C {lab_pin.sym} 270 500 0 0 {name=l462 lab=g1_1}
C {predriver_unit.sym} 450 500 0 0 {name=x3}
C {lab_pin.sym} 450 410 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 450 590 0 0 {name=l464 lab=vss}
C {lab_pin.sym} 380 460 0 0 {name=l465 lab=car_buf}
C {lab_pin.sym} 380 540 0 0 {name=l466 lab=code2_buf}
C {lab_pin.sym} 520 500 0 0 {name=l467 lab=g2_0}
C {predriver_unit.sym} 700 500 0 0 {name=x4}
C {lab_pin.sym} 700 410 0 0 {name=l468 lab=vdd}
C {lab_pin.sym} 700 590 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 630 460 0 0 {name=l470 lab=car_buf}
C {lab_pin.sym} 630 540 0 0 {name=l471 lab=code2_buf}
C {lab_pin.sym} 770 500 0 0 {name=l472 lab=g2_1}
C {predriver_unit.sym} 950 500 0 0 {name=x5}
C {lab_pin.sym} 950 410 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 950 590 0 0 {name=l474 lab=vss}
C {lab_pin.sym} 880 460 0 0 {name=l475 lab=car_buf}
C {lab_pin.sym} 880 540 0 0 {name=l476 lab=code2_buf}
C {lab_pin.sym} 1020 500 0 0 {name=l477 lab=g2_2}
C {predriver_unit.sym} 1200 500 0 0 {name=x6}
C {lab_pin.sym} 1200 410 0 0 {name=l478 lab=vdd}
C {lab_pin.sym} 1200 590 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 1130 460 0 0 {name=l480 lab=car_buf}
C {lab_pin.sym} 1130 540 0 0 {name=l481 lab=code2_buf}
C {lab_pin.sym} 1270 500 0 0 {name=l482 lab=g2_3}
C {predriver_unit.sym} 1450 500 0 0 {name=x7}
C {lab_pin.sym} 1450 410 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 1450 590 0 0 {name=l484 lab=vss}
C {lab_pin.sym} 1380 460 0 0 {name=l485 lab=car_buf}
C {lab_pin.sym} 1380 540 0 0 {name=l486 lab=code3_buf}
C {lab_pin.sym} 1520 500 0 0 {name=l487 lab=g3_0}
C {predriver_unit.sym} 1700 500 0 0 {name=x8}
C {lab_pin.sym} 1700 410 0 0 {name=l488 lab=vdd}
C {lab_pin.sym} 1700 590 0 0 {name=l489 lab=vss}
C {lab_pin.sym} 1630 460 0 0 {name=l490 lab=car_buf}
C {lab_pin.sym} 1630 540 0 0 {name=l491 lab=code3_buf}
C {lab_pin.sym} 1770 500 0 0 {name=l492 lab=g3_1}
C {predriver_unit.sym} 1950 500 0 0 {name=x9}
C {lab_pin.sym} 1950 410 0 0 {name=l493 lab=vdd}
C {lab_pin.sym} 1950 590 0 0 {name=l494 lab=vss}
C {lab_pin.sym} 1880 460 0 0 {name=l495 lab=car_buf}
C {lab_pin.sym} 1880 540 0 0 {name=l496 lab=code3_buf}
C {lab_pin.sym} 2020 500 0 0 {name=l497 lab=g3_2}
C {predriver_unit.sym} 2200 500 0 0 {name=x10}
C {lab_pin.sym} 2200 410 0 0 {name=l498 lab=vdd}
C {lab_pin.sym} 2200 590 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 2130 460 0 0 {name=l500 lab=car_buf}
C {lab_pin.sym} 2130 540 0 0 {name=l501 lab=code3_buf}
C {lab_pin.sym} 2270 500 0 0 {name=l502 lab=g3_3}
C {predriver_unit.sym} 2450 500 0 0 {name=x11}
C {lab_pin.sym} 2450 410 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 2450 590 0 0 {name=l504 lab=vss}
C {lab_pin.sym} 2380 460 0 0 {name=l505 lab=car_buf}
C {lab_pin.sym} 2380 540 0 0 {name=l506 lab=code3_buf}
C {lab_pin.sym} 2520 500 0 0 {name=l507 lab=g3_4}
C {predriver_unit.sym} 2700 500 0 0 {name=x12}
C {lab_pin.sym} 2700 410 0 0 {name=l508 lab=vdd}
C {lab_pin.sym} 2700 590 0 0 {name=l509 lab=vss}
C {lab_pin.sym} 2630 460 0 0 {name=l510 lab=car_buf}
C {lab_pin.sym} 2630 540 0 0 {name=l511 lab=code3_buf}
C {lab_pin.sym} 2770 500 0 0 {name=l512 lab=g3_5}
C {predriver_unit.sym} 2950 500 0 0 {name=x13}
C {lab_pin.sym} 2950 410 0 0 {name=l513 lab=vdd}
C {lab_pin.sym} 2950 590 0 0 {name=l514 lab=vss}
C {lab_pin.sym} 2880 460 0 0 {name=l515 lab=car_buf}
C {lab_pin.sym} 2880 540 0 0 {name=l516 lab=code3_buf}
C {lab_pin.sym} 3020 500 0 0 {name=l517 lab=g3_6}
C {predriver_unit.sym} 3200 500 0 0 {name=x14}
C {lab_pin.sym} 3200 410 0 0 {name=l518 lab=vdd}
C {lab_pin.sym} 3200 590 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 3130 460 0 0 {name=l520 lab=car_buf}
C {lab_pin.sym} 3130 540 0 0 {name=l521 lab=code3_buf}
C {lab_pin.sym} 3270 500 0 0 {name=l522 lab=g3_7}
