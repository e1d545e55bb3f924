v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wigmat_core: detector core, drawn as one cell} -700 -700 0 0 0.4 0.4 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=INC}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=INC_RTN}
C {iopin.sym} -700 -520 0 0 {name=p3 lab=REF}
C {iopin.sym} -700 -480 0 0 {name=p4 lab=REF_RTN}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=EN}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=DEC}
C {iopin.sym} -700 -360 0 0 {name=p7 lab=READY}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -700 -280 0 0 {name=p9 lab=VSS}
C {wigmat_split.sym} -300 -400 0 0 {name=xsplit}
C {lab_pin.sym} -400 -430 0 0 {name=l1 lab=INC}
C {lab_pin.sym} -400 -410 0 0 {name=l2 lab=INC_RTN}
C {lab_pin.sym} -400 -390 0 0 {name=l3 lab=REF}
C {lab_pin.sym} -400 -370 0 0 {name=l4 lab=REF_RTN}
C {lab_pin.sym} -200 -430 0 1 {name=l5 lab=sinc}
C {lab_pin.sym} -200 -410 0 1 {name=l6 lab=sref}
T {terminations across each pin pair, RC to the incident, CR to the reflected} -400 -500 0 0 0.2 0.2 {}
C {wigmat_limiter.sym} 100 -500 0 0 {name=xlimi}
C {lab_pin.sym} 0 -530 0 0 {name=l7 lab=sinc}
C {lab_pin.sym} 0 -510 0 0 {name=l8 lab=INC_RTN}
C {lab_pin.sym} 200 -530 0 1 {name=l9 lab=ainc}
C {lab_pin.sym} 200 -510 0 1 {name=l10 lab=ainc_b}
C {lab_pin.sym} 0 -490 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 0 -470 0 0 {name=l12 lab=ib1}
C {lab_pin.sym} 200 -490 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 200 -470 0 1 {name=l14 lab=VSS}
T {INB on the sample's own return} 0 -580 0 0 0.2 0.2 {}
C {wigmat_limiter.sym} 100 -250 0 0 {name=xlimr}
C {lab_pin.sym} 0 -280 0 0 {name=l15 lab=sref}
C {lab_pin.sym} 0 -260 0 0 {name=l16 lab=REF_RTN}
C {lab_pin.sym} 200 -280 0 1 {name=l17 lab=aref}
C {lab_pin.sym} 200 -260 0 1 {name=l18 lab=aref_b}
C {lab_pin.sym} 0 -240 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 0 -220 0 0 {name=l20 lab=ib2}
C {lab_pin.sym} 200 -240 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 200 -220 0 1 {name=l22 lab=VSS}
C {wigmat_gilbert.sym} 500 -400 0 0 {name=xgil}
C {lab_pin.sym} 400 -450 0 0 {name=l23 lab=ainc}
C {lab_pin.sym} 400 -430 0 0 {name=l24 lab=ainc_b}
C {lab_pin.sym} 400 -410 0 0 {name=l25 lab=aref}
C {lab_pin.sym} 400 -390 0 0 {name=l26 lab=aref_b}
C {lab_pin.sym} 600 -450 0 1 {name=l27 lab=filt_p}
C {lab_pin.sym} 600 -430 0 1 {name=l28 lab=filt_n}
C {lab_pin.sym} 400 -370 0 0 {name=l29 lab=vbq}
C {lab_pin.sym} 400 -350 0 0 {name=l30 lab=vbl}
C {lab_pin.sym} 600 -410 0 1 {name=l31 lab=ib3}
C {lab_pin.sym} 600 -390 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 600 -370 0 1 {name=l33 lab=VSS}
T {incident on the quad, reflected on the lower pair} 400 -500 0 0 0.2 0.2 {}
C {wigmat_latch.sym} 900 -400 0 0 {name=xlatch}
C {lab_pin.sym} 800 -420 0 0 {name=l34 lab=filt_n}
C {lab_pin.sym} 800 -400 0 0 {name=l35 lab=filt_p}
C {lab_pin.sym} 800 -380 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1000 -420 0 1 {name=l37 lab=DEC}
C {lab_pin.sym} 1000 -400 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1000 -380 0 1 {name=l39 lab=VSS}
T {inputs crossed: DEC high for an inductive load} 800 -480 0 0 0.2 0.2 {}
C {wigmat_bias.sym} 100 100 0 0 {name=xbias}
C {lab_pin.sym} 200 40 0 1 {name=l40 lab=ib1}
C {lab_pin.sym} 200 60 0 1 {name=l41 lab=ib2}
C {lab_pin.sym} 200 80 0 1 {name=l42 lab=ib3}
C {lab_pin.sym} 200 100 0 1 {name=l43 lab=vcm}
C {lab_pin.sym} 200 120 0 1 {name=l44 lab=vbq}
C {lab_pin.sym} 200 140 0 1 {name=l45 lab=vbl}
C {lab_pin.sym} 200 160 0 1 {name=l46 lab=READY}
C {lab_pin.sym} 0 40 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 0 60 0 0 {name=l48 lab=VSS}
T {VDDA decoupling} 500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 270 0 0 {name=CDEC1 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 240 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 500 300 0 1 {name=l76 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 270 0 0 {name=CDEC2 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 240 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 560 300 0 1 {name=l78 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 270 0 0 {name=CDEC3 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 240 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l80 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 270 0 0 {name=CDEC4 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 240 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 680 300 0 1 {name=l82 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 270 0 0 {name=CDEC5 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 240 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 740 300 0 1 {name=l84 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 270 0 0 {name=CDEC6 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 240 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 800 300 0 1 {name=l86 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 270 0 0 {name=CDEC7 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 240 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 860 300 0 1 {name=l88 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 270 0 0 {name=CDEC8 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 240 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=l90 lab=dec_mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 270 0 0 {name=CDEC9 model=cap_mim_m3_1 W=23.33 L=23.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 240 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 980 300 0 1 {name=l92 lab=dec_mid}
T {10 pF} 500 320 0 0 0.2 0.2 {}
T {nine units of 23.33 um, since a MIM unit is at most 30 um} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 150 0 0 {name=RD1 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 120 0 1 {name=l51 lab=dec_mid}
C {lab_pin.sym} 650 180 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 630 150 0 0 {name=l53 lab=VSS}
T {eight units: 12.6 ohm damps the bond wires} 675 140 0 0 0.2 0.2 {}
T {L is 0.51: at exactly 0.5 the kit generator draws a body that fails Magic DRC (P+ poly.1a)} 675 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 710 150 0 0 {name=RD2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 710 120 0 1 {name=l54 lab=dec_mid}
C {lab_pin.sym} 710 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 690 150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 770 150 0 0 {name=RD3 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 770 120 0 1 {name=l57 lab=dec_mid}
C {lab_pin.sym} 770 180 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 750 150 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 830 150 0 0 {name=RD4 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 830 120 0 1 {name=l60 lab=dec_mid}
C {lab_pin.sym} 830 180 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 810 150 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 890 150 0 0 {name=RD5 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 890 120 0 1 {name=l63 lab=dec_mid}
C {lab_pin.sym} 890 180 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 870 150 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 950 150 0 0 {name=RD6 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 120 0 1 {name=l66 lab=dec_mid}
C {lab_pin.sym} 950 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 930 150 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1010 150 0 0 {name=RD7 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1010 120 0 1 {name=l69 lab=dec_mid}
C {lab_pin.sym} 1010 180 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 990 150 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1070 150 0 0 {name=RD8 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1070 120 0 1 {name=l72 lab=dec_mid}
C {lab_pin.sym} 1070 180 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1050 150 0 0 {name=l74 lab=VSS}
