v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p4 lab=data}
C {ipin.sym} -400 120 0 0 {name=p5 lab=car_lo}
C {ipin.sym} -400 160 0 0 {name=p6 lab=car_hi}
C {opin.sym} -400 200 0 0 {name=p7 lab=ref_clk}
C {opin.sym} -400 240 0 0 {name=p8 lab=car_sel}
T {REF BUFFER} -60 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Mref_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small, keeps ref input near 2 fF} 100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=Mref_p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2x n for a centred trip point} 100 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mclk_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives 4 clock gates of the flip-flop} 100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mclk_p L=0.15 W=1.28 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fast rise, starts clock-to-q} 100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mrc_n L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l17 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 410 0 1 {name=l18 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {10 fF sequencer clock plus wire} 100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=Mrc_p L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l21 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 610 0 1 {name=l22 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {about 100 ps edge into 15 fF} 100 570 0 0 0.2 0.2 {}
T {FLIP-FLOP MASTER} 460 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=Mmi_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -120 0 0 {name=l25 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 540 -150 0 1 {name=l26 sig_type=std_logic lab=data}
C {lab_pin.sym} 540 -90 0 1 {name=l27 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input gate, minimum for low data load} 620 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 20 0 0 {name=Mmi_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 20 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 50 0 1 {name=l30 sig_type=std_logic lab=data}
C {lab_pin.sym} 540 -10 0 1 {name=l31 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 20 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {input gate, minimum} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=Mma_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 160 0 0 {name=l33 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 130 0 1 {name=l34 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 540 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {only the slave input to drive} 620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=Mma_p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l37 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 330 0 1 {name=l38 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 540 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2x n} 620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=Mmf_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l41 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 540 410 0 1 {name=l42 sig_type=std_logic lab=m_fb}
C {lab_pin.sym} 540 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {keeper, minimum} 620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 580 0 0 {name=Mmf_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 580 0 0 {name=l45 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 540 610 0 1 {name=l46 sig_type=std_logic lab=m_fb}
C {lab_pin.sym} 540 550 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 580 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {keeper, minimum} 620 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=Mmk_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 690 0 1 {name=l50 sig_type=std_logic lab=m_fb}
C {lab_pin.sym} 540 750 0 1 {name=l51 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {keeper gate, closed while ref high} 620 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 860 0 0 {name=Mmk_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 860 0 0 {name=l53 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 540 890 0 1 {name=l54 sig_type=std_logic lab=m_fb}
C {lab_pin.sym} 540 830 0 1 {name=l55 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 540 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {keeper gate, minimum} 620 850 0 0 0.2 0.2 {}
T {FLIP-FLOP SLAVE} 980 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=Msi_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 0 {name=l57 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 -150 0 1 {name=l58 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 1060 -90 0 1 {name=l59 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 -120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {on the clock-to-q path} 1140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 20 0 0 {name=Msi_p L=0.15 W=0.64 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l61 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1060 50 0 1 {name=l62 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 1060 -10 0 1 {name=l63 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 20 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {opens one stage after the ref edge} 1140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=Mq_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 160 0 0 {name=l65 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 130 0 1 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {drives the select latch input} 1140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=Mq_p L=0.15 W=1.28 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l69 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 330 0 1 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 270 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2x n} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=Msf_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 410 0 1 {name=l74 sig_type=std_logic lab=s_fb}
C {lab_pin.sym} 1060 470 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l76 sig_type=std_logic lab=vss}
T {keeper, minimum} 1140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 580 0 0 {name=Msf_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 580 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 610 0 1 {name=l78 sig_type=std_logic lab=s_fb}
C {lab_pin.sym} 1060 550 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {keeper, minimum} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=Msk_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l81 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1060 690 0 1 {name=l82 sig_type=std_logic lab=s_fb}
C {lab_pin.sym} 1060 750 0 1 {name=l83 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {keeper gate, closed while ref low} 1140 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 860 0 0 {name=Msk_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 860 0 0 {name=l85 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 890 0 1 {name=l86 sig_type=std_logic lab=s_fb}
C {lab_pin.sym} 1060 830 0 1 {name=l87 sig_type=std_logic lab=s_in}
C {lab_pin.sym} 1060 860 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {keeper gate, minimum} 1140 850 0 0 0.2 0.2 {}
T {BOTH-HIGH ENABLE} 1500 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=Men_na L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -120 0 0 {name=l89 sig_type=std_logic lab=car_lo}
C {lab_pin.sym} 1580 -150 0 1 {name=l90 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 1580 -90 0 1 {name=l91 sig_type=std_logic lab=en_y}
C {lab_pin.sym} 1580 -120 0 1 {name=l92 sig_type=std_logic lab=vss}
T {stack of three, 0.64 keeps en close behind the later carrier and still loads the carriers little} 1660 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=Men_nb L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 20 0 0 {name=l93 sig_type=std_logic lab=car_hi}
C {lab_pin.sym} 1580 -10 0 1 {name=l94 sig_type=std_logic lab=en_y}
C {lab_pin.sym} 1580 50 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 20 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as the 420 MHz gate} 1660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 160 0 0 {name=Men_pa L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 160 0 0 {name=l97 sig_type=std_logic lab=car_lo}
C {lab_pin.sym} 1580 190 0 1 {name=l98 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 130 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 160 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {parallel, minimum} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=Men_pb L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 300 0 0 {name=l101 sig_type=std_logic lab=car_hi}
C {lab_pin.sym} 1580 330 0 1 {name=l102 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 270 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {parallel, minimum} 1660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=Men_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 440 0 0 {name=l105 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 410 0 1 {name=l106 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 470 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l108 sig_type=std_logic lab=vss}
T {two latch gates only} 1660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 580 0 0 {name=Men_p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 580 0 0 {name=l109 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 610 0 1 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 550 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 580 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {2x n} 1660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=Men_nc L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 720 0 0 {name=l185 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1580 690 0 1 {name=l186 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 750 0 1 {name=l187 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 1580 720 0 1 {name=l188 sig_type=std_logic lab=vss}
T {top of the stack, so the nodes below it rest at vss while arm is low} 1660 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 860 0 0 {name=Men_pc L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 860 0 0 {name=l189 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1580 830 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 890 0 1 {name=l191 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1580 860 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {parallel, minimum} 1660 850 0 0 0.2 0.2 {}
T {SELECT LATCH AND DRIVERS} 2020 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -120 0 0 {name=Mla_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -120 0 0 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 -150 0 1 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 -90 0 1 {name=l115 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 -120 0 1 {name=l116 sig_type=std_logic lab=vss}
T {on the select path, open only while en is high} 2180 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 20 0 0 {name=Mla_p L=0.15 W=0.64 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 20 0 0 {name=l117 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 50 0 1 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 -10 0 1 {name=l119 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 20 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {as the n device} 2180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 0 {name=Msb_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 160 0 0 {name=l121 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 130 0 1 {name=l122 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2100 190 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {two mux gates and the sel inverter} 2180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=Msb_p L=0.15 W=1.28 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 300 0 0 {name=l125 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 330 0 1 {name=l126 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2100 270 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 300 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {2x n} 2180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=Msel_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 440 0 0 {name=l129 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2100 410 0 1 {name=l130 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 470 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 440 0 1 {name=l132 sig_type=std_logic lab=vss}
T {two mux gates and the keeper} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 580 0 0 {name=Msel_p L=0.15 W=1.28 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 580 0 0 {name=l133 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2100 610 0 1 {name=l134 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 550 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 580 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {2x n} 2180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=Mlk_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 720 0 0 {name=l137 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 690 0 1 {name=l138 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 750 0 1 {name=l139 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 720 0 1 {name=l140 sig_type=std_logic lab=vss}
T {keeper gate, closed while en is low} 2180 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 860 0 0 {name=Mlk_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 860 0 0 {name=l141 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 890 0 1 {name=l142 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 830 0 1 {name=l143 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2100 860 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {keeper gate, minimum} 2180 850 0 0 0.2 0.2 {}
T {CARRIER MUX} 2540 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -120 0 0 {name=Mhi_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -120 0 0 {name=l145 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2620 -150 0 1 {name=l146 sig_type=std_logic lab=car_hi}
C {lab_pin.sym} 2620 -90 0 1 {name=l147 sig_type=std_logic lab=mux}
C {lab_pin.sym} 2620 -120 0 1 {name=l148 sig_type=std_logic lab=vss}
T {carries the 440 MHz edges, sized with the output inverter} 2700 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 20 0 0 {name=Mhi_p L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 20 0 0 {name=l149 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2620 50 0 1 {name=l150 sig_type=std_logic lab=car_hi}
C {lab_pin.sym} 2620 -10 0 1 {name=l151 sig_type=std_logic lab=mux}
C {lab_pin.sym} 2620 20 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {rising edges of the 440 MHz carrier} 2700 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=Mlo_n L=0.15 W=0.64 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 160 0 0 {name=l153 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2620 130 0 1 {name=l154 sig_type=std_logic lab=car_lo}
C {lab_pin.sym} 2620 190 0 1 {name=l155 sig_type=std_logic lab=mux}
C {lab_pin.sym} 2620 160 0 1 {name=l156 sig_type=std_logic lab=vss}
T {as the 440 MHz gate} 2700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=Mlo_p L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 300 0 0 {name=l157 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2620 330 0 1 {name=l158 sig_type=std_logic lab=car_lo}
C {lab_pin.sym} 2620 270 0 1 {name=l159 sig_type=std_logic lab=mux}
C {lab_pin.sym} 2620 300 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {as the 440 MHz gate} 2700 290 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 3060 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -120 0 0 {name=Mo1_n L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -120 0 0 {name=l161 sig_type=std_logic lab=mux}
C {lab_pin.sym} 3140 -150 0 1 {name=l162 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3140 -90 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 -120 0 1 {name=l164 sig_type=std_logic lab=vss}
T {low trip point evens out the slower mux rise} 3220 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 20 0 0 {name=Mo1_p L=0.15 W=0.7 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 20 0 0 {name=l165 sig_type=std_logic lab=mux}
C {lab_pin.sym} 3140 50 0 1 {name=l166 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3140 -10 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 20 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {with the n device, duty within 0.3 % at every corner} 3220 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 160 0 0 {name=Mo2_n L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 160 0 0 {name=l169 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3140 130 0 1 {name=l170 sig_type=std_logic lab=car_sel}
C {lab_pin.sym} 3140 190 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 160 0 1 {name=l172 sig_type=std_logic lab=vss}
T {predriver input 10 fF plus wire} 3220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 300 0 0 {name=Mo2_p L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 300 0 0 {name=l173 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 3140 330 0 1 {name=l174 sig_type=std_logic lab=car_sel}
C {lab_pin.sym} 3140 270 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 300 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {2x n} 3220 290 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 3580 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 3640 -120 0 0 {name=Cw_ref_clk m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 -150 0 1 {name=l177 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 3640 -90 0 1 {name=l178 sig_type=std_logic lab=vss}
T {route to the sequencer} 3700 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 20 0 0 {name=Cw_car_sel m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 -10 0 1 {name=l179 sig_type=std_logic lab=car_sel}
C {lab_pin.sym} 3640 50 0 1 {name=l180 sig_type=std_logic lab=vss}
T {route to the predriver} 3700 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 160 0 0 {name=Cw_car_lo m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 130 0 1 {name=l181 sig_type=std_logic lab=car_lo}
C {lab_pin.sym} 3640 190 0 1 {name=l182 sig_type=std_logic lab=vss}
T {route from the 420 MHz buffer} 3700 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 300 0 0 {name=Cw_car_hi m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3640 270 0 1 {name=l183 sig_type=std_logic lab=car_hi}
C {lab_pin.sym} 3640 330 0 1 {name=l184 sig_type=std_logic lab=vss}
T {route from the 440 MHz buffer} 3700 290 0 0 0.2 0.2 {}
T {ARM} 4040 -200 0 0 0.4 0.4 {}
T {pending_b = m_out XOR sel is low while the sampled data differs from the select, and arm = pending AND clk opens the} 4040 -170 0 0 0.2 0.2 {}
T {both-high enable only after a reference edge that brings a change, so en is still through the other carrier cycles.} 4040 -150 0 0 0.2 0.2 {}
T {sel_x follows sel, not sel_b, so arm falls only once sel itself has switched, and the keeper then holds the new value.} 4040 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -60 0 0 {name=Mpd_n1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 -60 0 0 {name=l193 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 4120 -90 0 1 {name=l194 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4120 -30 0 1 {name=l195 sig_type=std_logic lab=pd_m}
C {lab_pin.sym} 4120 -60 0 1 {name=l196 sig_type=std_logic lab=vss}
T {minimum, settles a half reference period ahead} 4200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 80 0 0 {name=Mpd_n2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 80 0 0 {name=l197 sig_type=std_logic lab=sel_x}
C {lab_pin.sym} 4120 50 0 1 {name=l198 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4120 110 0 1 {name=l199 sig_type=std_logic lab=pd_m}
C {lab_pin.sym} 4120 80 0 1 {name=l200 sig_type=std_logic lab=vss}
T {minimum} 4200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 220 0 0 {name=Mpd_n3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 220 0 0 {name=l201 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 4120 190 0 1 {name=l202 sig_type=std_logic lab=pd_m}
C {lab_pin.sym} 4120 250 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 220 0 1 {name=l204 sig_type=std_logic lab=vss}
T {minimum} 4200 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 360 0 0 {name=Mpd_n4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 360 0 0 {name=l205 sig_type=std_logic lab=sel}
C {lab_pin.sym} 4120 330 0 1 {name=l206 sig_type=std_logic lab=pd_m}
C {lab_pin.sym} 4120 390 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 360 0 1 {name=l208 sig_type=std_logic lab=vss}
T {minimum} 4200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 500 0 0 {name=Mpd_p1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 500 0 0 {name=l209 sig_type=std_logic lab=m_out}
C {lab_pin.sym} 4120 470 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 530 0 1 {name=l211 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 4120 500 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {minimum} 4200 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 640 0 0 {name=Mpd_p2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 640 0 0 {name=l213 sig_type=std_logic lab=sel_x}
C {lab_pin.sym} 4120 610 0 1 {name=l214 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 4120 670 0 1 {name=l215 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4120 640 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {minimum} 4200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 780 0 0 {name=Mpd_p3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 780 0 0 {name=l217 sig_type=std_logic lab=m_in}
C {lab_pin.sym} 4120 750 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 810 0 1 {name=l219 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4120 780 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {minimum} 4200 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 920 0 0 {name=Mpd_p4 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 920 0 0 {name=l221 sig_type=std_logic lab=sel}
C {lab_pin.sym} 4120 890 0 1 {name=l222 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 4120 950 0 1 {name=l223 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4120 920 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {minimum} 4200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1060 0 0 {name=Msx_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 1060 0 0 {name=l225 sig_type=std_logic lab=sel}
C {lab_pin.sym} 4120 1030 0 1 {name=l226 sig_type=std_logic lab=sel_x}
C {lab_pin.sym} 4120 1090 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 1060 0 1 {name=l228 sig_type=std_logic lab=vss}
T {minimum, one gate pair to drive} 4200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1200 0 0 {name=Msx_p L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 1200 0 0 {name=l229 sig_type=std_logic lab=sel}
C {lab_pin.sym} 4120 1170 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 1230 0 1 {name=l231 sig_type=std_logic lab=sel_x}
C {lab_pin.sym} 4120 1200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {minimum} 4200 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -60 0 0 {name=Marm_n1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 -60 0 0 {name=l233 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 4640 -90 0 1 {name=l234 sig_type=std_logic lab=arm}
C {lab_pin.sym} 4640 -30 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 -60 0 1 {name=l236 sig_type=std_logic lab=vss}
T {minimum, arm falls off the select path} 4720 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 80 0 0 {name=Marm_n2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 80 0 0 {name=l237 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4640 50 0 1 {name=l238 sig_type=std_logic lab=arm}
C {lab_pin.sym} 4640 110 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 80 0 1 {name=l240 sig_type=std_logic lab=vss}
T {minimum} 4720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 220 0 0 {name=Marm_p1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 220 0 0 {name=l241 sig_type=std_logic lab=pending_b}
C {lab_pin.sym} 4640 190 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 250 0 1 {name=l243 sig_type=std_logic lab=arm_m}
C {lab_pin.sym} 4640 220 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {series pair, arm rises ahead of the carriers} 4720 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 360 0 0 {name=Marm_p2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 360 0 0 {name=l245 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 4640 330 0 1 {name=l246 sig_type=std_logic lab=arm_m}
C {lab_pin.sym} 4640 390 0 1 {name=l247 sig_type=std_logic lab=arm}
C {lab_pin.sym} 4640 360 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {as Marm_p1, on the side of arm} 4720 350 0 0 0.2 0.2 {}
