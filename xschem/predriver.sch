v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=car}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=code0}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=code1}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=code2}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=code3}
C {opin.sym} -600 -20 0 0 {name=p8 lab=g0}
C {opin.sym} -600 20 0 0 {name=p9 lab=g1}
C {opin.sym} -600 60 0 0 {name=p10 lab=g2}
C {opin.sym} -600 100 0 0 {name=p11 lab=g3}
T {CARRIER BUFFER} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=Mp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l12 lab=car}
C {lab_pin.sym} -280 -270 0 0 {name=l13 lab=car_b}
C {lab_pin.sym} -280 -330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l15 lab=vdd}
T {small, keeps the car input under 10 fF} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=Mn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l16 lab=car}
C {lab_pin.sym} -280 -180 0 0 {name=l17 lab=car_b}
C {lab_pin.sym} -280 -120 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -280 -150 0 0 {name=l19 lab=vss}
T {half of Mp1} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mp2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l20 lab=car_b}
C {lab_pin.sym} 20 -270 0 0 {name=l21 lab=car_buf}
C {lab_pin.sym} 20 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l23 lab=vdd}
T {drives 15 NAND inputs and the clock inverter} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mn2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l24 lab=car_b}
C {lab_pin.sym} 20 -180 0 0 {name=l25 lab=car_buf}
C {lab_pin.sym} 20 -120 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l27 lab=vss}
T {half of Mp2} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mp3 L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l28 lab=car_buf}
C {lab_pin.sym} 320 -270 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 320 -330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l31 lab=vdd}
T {clk_b lags car_buf, so the latches open only after the gates fall} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l32 lab=car_buf}
C {lab_pin.sym} 320 -180 0 0 {name=l33 lab=clk_b}
C {lab_pin.sym} 320 -120 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l35 lab=vss}
T {minimum} 340 -160 0 0 0.2 0.2 {}
C {capa.sym} -500 -450 0 0 {name=Cw_car m=1 value=2f}
C {lab_pin.sym} -500 -480 0 0 {name=l36 lab=car}
C {lab_pin.sym} -500 -420 0 0 {name=l37 lab=vss}
T {route from tone_select} -480 -460 0 0 0.2 0.2 {}
C {capa.sym} 600 -300 0 0 {name=Cw_car_buf m=1 value=4f}
C {lab_pin.sym} 600 -330 0 0 {name=l38 lab=car_buf}
C {lab_pin.sym} 600 -270 0 0 {name=l39 lab=vss}
T {runs to 15 units} 620 -310 0 0 0.2 0.2 {}
C {capa.sym} 600 -150 0 0 {name=Cw_clk_b m=1 value=3f}
C {lab_pin.sym} 600 -180 0 0 {name=l40 lab=clk_b}
C {lab_pin.sym} 600 -120 0 0 {name=l41 lab=vss}
T {runs to 15 units} 620 -160 0 0 0.2 0.2 {}
C {capa.sym} 800 -300 0 0 {name=Cw_code0 m=1 value=1f}
C {lab_pin.sym} 800 -330 0 0 {name=l42 lab=code0}
C {lab_pin.sym} 800 -270 0 0 {name=l43 lab=vss}
T {route to 1 latch} 820 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cw_code1 m=1 value=1f}
C {lab_pin.sym} 1100 -330 0 0 {name=l44 lab=code1}
C {lab_pin.sym} 1100 -270 0 0 {name=l45 lab=vss}
T {route to 2 latches} 1120 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=Cw_code2 m=1 value=1.5f}
C {lab_pin.sym} 1400 -330 0 0 {name=l46 lab=code2}
C {lab_pin.sym} 1400 -270 0 0 {name=l47 lab=vss}
T {route to 4 latches} 1420 -310 0 0 0.2 0.2 {}
C {capa.sym} 1700 -300 0 0 {name=Cw_code3 m=1 value=2f}
C {lab_pin.sym} 1700 -330 0 0 {name=l48 lab=code3}
C {lab_pin.sym} 1700 -270 0 0 {name=l49 lab=vss}
T {route to 8 latches} 1720 -310 0 0 0.2 0.2 {}
T {UNIT CHAINS} -300 20 0 0 0.2 0.2 {}
C {predriver_unit.sym} -300 200 0 0 {name=x0}
C {lab_pin.sym} -300 110 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -300 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -370 160 0 0 {name=l52 lab=car_buf}
C {lab_pin.sym} -370 200 0 0 {name=l53 lab=clk_b}
C {lab_pin.sym} -370 240 0 0 {name=l54 lab=code0}
C {lab_pin.sym} -230 200 0 0 {name=l55 lab=g0}
C {predriver_unit.sym} -50 200 0 0 {name=x1}
C {lab_pin.sym} -50 110 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -50 290 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -120 160 0 0 {name=l58 lab=car_buf}
C {lab_pin.sym} -120 200 0 0 {name=l59 lab=clk_b}
C {lab_pin.sym} -120 240 0 0 {name=l60 lab=code1}
C {lab_pin.sym} 20 200 0 0 {name=l61 lab=g1}
C {predriver_unit.sym} 200 200 0 0 {name=x2}
C {lab_pin.sym} 200 110 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 200 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 130 160 0 0 {name=l64 lab=car_buf}
C {lab_pin.sym} 130 200 0 0 {name=l65 lab=clk_b}
C {lab_pin.sym} 130 240 0 0 {name=l66 lab=code1}
C {lab_pin.sym} 270 200 0 0 {name=l67 lab=g1}
C {predriver_unit.sym} 450 200 0 0 {name=x3}
C {lab_pin.sym} 450 110 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 450 290 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l70 lab=car_buf}
C {lab_pin.sym} 380 200 0 0 {name=l71 lab=clk_b}
C {lab_pin.sym} 380 240 0 0 {name=l72 lab=code2}
C {lab_pin.sym} 520 200 0 0 {name=l73 lab=g2}
C {predriver_unit.sym} 700 200 0 0 {name=x4}
C {lab_pin.sym} 700 110 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 700 290 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 630 160 0 0 {name=l76 lab=car_buf}
C {lab_pin.sym} 630 200 0 0 {name=l77 lab=clk_b}
C {lab_pin.sym} 630 240 0 0 {name=l78 lab=code2}
C {lab_pin.sym} 770 200 0 0 {name=l79 lab=g2}
C {predriver_unit.sym} 950 200 0 0 {name=x5}
C {lab_pin.sym} 950 110 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 950 290 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l82 lab=car_buf}
C {lab_pin.sym} 880 200 0 0 {name=l83 lab=clk_b}
C {lab_pin.sym} 880 240 0 0 {name=l84 lab=code2}
C {lab_pin.sym} 1020 200 0 0 {name=l85 lab=g2}
C {predriver_unit.sym} 1200 200 0 0 {name=x6}
C {lab_pin.sym} 1200 110 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1200 290 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1130 160 0 0 {name=l88 lab=car_buf}
C {lab_pin.sym} 1130 200 0 0 {name=l89 lab=clk_b}
C {lab_pin.sym} 1130 240 0 0 {name=l90 lab=code2}
C {lab_pin.sym} 1270 200 0 0 {name=l91 lab=g2}
C {predriver_unit.sym} 1450 200 0 0 {name=x7}
C {lab_pin.sym} 1450 110 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1450 290 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1380 160 0 0 {name=l94 lab=car_buf}
C {lab_pin.sym} 1380 200 0 0 {name=l95 lab=clk_b}
C {lab_pin.sym} 1380 240 0 0 {name=l96 lab=code3}
C {lab_pin.sym} 1520 200 0 0 {name=l97 lab=g3}
C {predriver_unit.sym} 1700 200 0 0 {name=x8}
C {lab_pin.sym} 1700 110 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1700 290 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1630 160 0 0 {name=l100 lab=car_buf}
C {lab_pin.sym} 1630 200 0 0 {name=l101 lab=clk_b}
C {lab_pin.sym} 1630 240 0 0 {name=l102 lab=code3}
C {lab_pin.sym} 1770 200 0 0 {name=l103 lab=g3}
C {predriver_unit.sym} 1950 200 0 0 {name=x9}
C {lab_pin.sym} 1950 110 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1950 290 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l106 lab=car_buf}
C {lab_pin.sym} 1880 200 0 0 {name=l107 lab=clk_b}
C {lab_pin.sym} 1880 240 0 0 {name=l108 lab=code3}
C {lab_pin.sym} 2020 200 0 0 {name=l109 lab=g3}
C {predriver_unit.sym} 2200 200 0 0 {name=x10}
C {lab_pin.sym} 2200 110 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2200 290 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2130 160 0 0 {name=l112 lab=car_buf}
C {lab_pin.sym} 2130 200 0 0 {name=l113 lab=clk_b}
C {lab_pin.sym} 2130 240 0 0 {name=l114 lab=code3}
C {lab_pin.sym} 2270 200 0 0 {name=l115 lab=g3}
C {predriver_unit.sym} 2450 200 0 0 {name=x11}
C {lab_pin.sym} 2450 110 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2450 290 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2380 160 0 0 {name=l118 lab=car_buf}
C {lab_pin.sym} 2380 200 0 0 {name=l119 lab=clk_b}
C {lab_pin.sym} 2380 240 0 0 {name=l120 lab=code3}
C {lab_pin.sym} 2520 200 0 0 {name=l121 lab=g3}
C {predriver_unit.sym} 2700 200 0 0 {name=x12}
C {lab_pin.sym} 2700 110 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2700 290 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2630 160 0 0 {name=l124 lab=car_buf}
C {lab_pin.sym} 2630 200 0 0 {name=l125 lab=clk_b}
C {lab_pin.sym} 2630 240 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 2770 200 0 0 {name=l127 lab=g3}
C {predriver_unit.sym} 2950 200 0 0 {name=x13}
C {lab_pin.sym} 2950 110 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2950 290 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2880 160 0 0 {name=l130 lab=car_buf}
C {lab_pin.sym} 2880 200 0 0 {name=l131 lab=clk_b}
C {lab_pin.sym} 2880 240 0 0 {name=l132 lab=code3}
C {lab_pin.sym} 3020 200 0 0 {name=l133 lab=g3}
C {predriver_unit.sym} 3200 200 0 0 {name=x14}
C {lab_pin.sym} 3200 110 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 3200 290 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3130 160 0 0 {name=l136 lab=car_buf}
C {lab_pin.sym} 3130 200 0 0 {name=l137 lab=clk_b}
C {lab_pin.sym} 3130 240 0 0 {name=l138 lab=code3}
C {lab_pin.sym} 3270 200 0 0 {name=l139 lab=g3}
T {15 identical chains, one per switch unit, grouped 1, 2, 4 and 8 by bit} -300 320 0 0 0.2 0.2 {}
