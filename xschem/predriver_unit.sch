v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=car}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=clk_b}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code}
C {ipin.sym} -400 0 0 0 {name=p7 lab=clear}
C {opin.sym} -400 40 0 0 {name=p6 lab=gate}
T {LATCH} 0 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mcp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l7 lab=code}
C {lab_pin.sym} 20 -470 0 0 {name=l8 lab=code_b}
C {lab_pin.sym} 20 -530 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l10 lab=vdd}
T {minimum, static} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=Mcn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l11 lab=code}
C {lab_pin.sym} 20 -380 0 0 {name=l12 lab=code_b}
C {lab_pin.sym} 20 -320 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -350 0 0 {name=l14 lab=vss}
T {minimum, static} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=Mset L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=l15 lab=code}
C {lab_pin.sym} 320 -380 0 0 {name=l16 lab=hold_b}
C {lab_pin.sym} 320 -320 0 0 {name=l17 lab=write}
C {lab_pin.sym} 320 -350 0 0 {name=l18 lab=vss}
T {pulls hold_b low for a 1} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=Mreset L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l19 lab=code_b}
C {lab_pin.sym} 620 -380 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 620 -320 0 0 {name=l21 lab=write}
C {lab_pin.sym} 620 -350 0 0 {name=l22 lab=vss}
T {pulls hold low for a 0} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=Mclk L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 -200 0 0 {name=l23 lab=clk_b}
C {lab_pin.sym} 470 -230 0 0 {name=l24 lab=write}
C {lab_pin.sym} 470 -170 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 470 -200 0 0 {name=l26 lab=vss}
T {one clock gate per unit, on only while the carrier is low} 490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=Mkp L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l27 lab=hold}
C {lab_pin.sym} 920 -470 0 0 {name=l28 lab=hold_b}
C {lab_pin.sym} 920 -530 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 920 -500 0 0 {name=l30 lab=vdd}
T {long, so the write stack overpowers it} 940 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=Mkn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -350 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 920 -380 0 0 {name=l32 lab=hold_b}
C {lab_pin.sym} 920 -320 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 -350 0 0 {name=l34 lab=vss}
T {minimum} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Mfp L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l35 lab=hold_b}
C {lab_pin.sym} 1220 -470 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 1220 -530 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 -500 0 0 {name=l38 lab=vdd}
T {shorter than Mkp, so hold rises within the low half at slow, cold corners; Mreset and Mclk still beat it} 1240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=Mfn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l39 lab=hold_b}
C {lab_pin.sym} 1220 -380 0 0 {name=l40 lab=hold}
C {lab_pin.sym} 1220 -320 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -350 0 0 {name=l42 lab=vss}
T {minimum} 1240 -360 0 0 0.2 0.2 {}
T {NAND2} 0 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mpa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l43 lab=car}
C {lab_pin.sym} 20 180 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 20 120 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l46 lab=vdd}
T {twice minimum: sets the gate fall with Mon, its mismatch the spread of the fall, and it brings the duty back to 50 % against the wide Mna} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=Mpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 320 180 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 320 120 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l50 lab=vdd}
T {minimum} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mna L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=car}
C {lab_pin.sym} 20 270 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 20 300 0 0 {name=l54 lab=vss}
T {three times minimum: its threshold mismatch sets the spread of the gate rise} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mnb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 20 420 0 0 {name=l56 lab=mid}
C {lab_pin.sym} 20 480 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l58 lab=vss}
T {twice minimum, eases the series stack and keeps the load on hold small} 40 440 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 1100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=Mop L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1120 180 0 0 {name=l60 lab=gate}
C {lab_pin.sym} 1120 120 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 150 0 0 {name=l62 lab=vdd}
T {wider than the taper needs, for the slow gate rise at slow, cold corners} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=Mon L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 1120 270 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 1120 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l66 lab=vss}
T {above minimum: its threshold mismatch sets the spread of the gate fall} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -200 0 0 {name=Mclr L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l70 lab=clear}
C {lab_pin.sym} 770 -230 0 0 {name=l71 lab=hold}
C {lab_pin.sym} 770 -170 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 770 -200 0 0 {name=l73 lab=vss}
T {clears hold against the long keeper} 790 -210 0 0 0.2 0.2 {}
