v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wigmat_split: terminations and RC-CR quadrature split} -420 -460 0 0 0.4 0.4 {}
T {Incident pair} -420 -380 0 0 0.3 0.3 {}
T {Reflected pair} -420 -20 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=INC}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=INC_RTN}
C {iopin.sym} -400 60 0 0 {name=p3 lab=REF}
C {iopin.sym} -400 100 0 0 {name=p4 lab=REF_RTN}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=SINC}
C {iopin.sym} -400 140 0 0 {name=p6 lab=SREF}
C {sky130_fd_pr/res_high_po.sym} -200 -280 0 0 {name=RT1 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -310 0 1 {name=l1 lab=INC}
C {lab_pin.sym} -200 -250 0 1 {name=l2 lab=INC_RTN}
C {lab_pin.sym} -220 -280 0 0 {name=l3 lab=INC_RTN}
C {sky130_fd_pr/res_high_po.sym} -120 -280 0 0 {name=RT2 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 -310 0 1 {name=l4 lab=INC}
C {lab_pin.sym} -120 -250 0 1 {name=l5 lab=INC_RTN}
C {lab_pin.sym} -140 -280 0 0 {name=l6 lab=INC_RTN}
C {sky130_fd_pr/res_high_po.sym} -40 -280 0 0 {name=RT3 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -310 0 1 {name=l7 lab=INC}
C {lab_pin.sym} -40 -250 0 1 {name=l8 lab=INC_RTN}
C {lab_pin.sym} -60 -280 0 0 {name=l9 lab=INC_RTN}
C {sky130_fd_pr/res_high_po.sym} 40 -280 0 0 {name=RT4 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 -310 0 1 {name=l10 lab=INC}
C {lab_pin.sym} 40 -250 0 1 {name=l11 lab=INC_RTN}
C {lab_pin.sym} 20 -280 0 0 {name=l12 lab=INC_RTN}
T {four 209 ohm units in parallel: 52 ohm, 50 ohm with the split across the pin pair} -220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -280 0 0 {name=RI W=5.73 L=25.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -310 0 1 {name=l13 lab=INC}
C {lab_pin.sym} 200 -250 0 1 {name=l14 lab=SINC}
C {lab_pin.sym} 180 -280 0 0 {name=l15 lab=INC_RTN}
T {1.5 kohm, 5.73 um wide for matching} 220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -280 0 0 {name=CI model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -310 0 1 {name=l16 lab=SINC}
C {lab_pin.sym} 360 -250 0 1 {name=l17 lab=INC_RTN}
T {355 fF: corner near 300 MHz with 1.5 kohm} 380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 80 0 0 {name=RT5 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 50 0 1 {name=l20 lab=REF}
C {lab_pin.sym} -200 110 0 1 {name=l21 lab=REF_RTN}
C {lab_pin.sym} -220 80 0 0 {name=l22 lab=REF_RTN}
C {sky130_fd_pr/res_high_po.sym} -120 80 0 0 {name=RT6 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 50 0 1 {name=l23 lab=REF}
C {lab_pin.sym} -120 110 0 1 {name=l24 lab=REF_RTN}
C {lab_pin.sym} -140 80 0 0 {name=l25 lab=REF_RTN}
C {sky130_fd_pr/res_high_po.sym} -40 80 0 0 {name=RT7 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 50 0 1 {name=l26 lab=REF}
C {lab_pin.sym} -40 110 0 1 {name=l27 lab=REF_RTN}
C {lab_pin.sym} -60 80 0 0 {name=l28 lab=REF_RTN}
C {sky130_fd_pr/res_high_po.sym} 40 80 0 0 {name=RT8 W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 50 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 40 110 0 1 {name=l30 lab=REF_RTN}
C {lab_pin.sym} 20 80 0 0 {name=l31 lab=REF_RTN}
T {same termination as the incident pair} -220 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 80 0 0 {name=CR model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l32 lab=SREF}
C {lab_pin.sym} 200 110 0 1 {name=l33 lab=REF}
T {twin of CI, top plate on SREF} 220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 80 0 0 {name=RR W=5.73 L=23.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 50 0 1 {name=l34 lab=SREF}
C {lab_pin.sym} 360 110 0 1 {name=l35 lab=REF_RTN}
C {lab_pin.sym} 340 80 0 0 {name=l36 lab=REF_RTN}
T {RI less 9 %: balances the largest zc_corners errors on the extracted core} 380 60 0 0 0.2 0.2 {}
