v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wigmat_top: detector core, counter, bank drivers and bank} -700 -700 0 0 0.4 0.4 {}
C {iopin.sym} -700 -840 0 0 {name=p1 lab=INC}
C {iopin.sym} -700 -800 0 0 {name=p2 lab=INC_RTN}
C {iopin.sym} -700 -760 0 0 {name=p3 lab=REF}
C {iopin.sym} -700 -720 0 0 {name=p4 lab=REF_RTN}
C {iopin.sym} -700 -680 0 0 {name=p5 lab=BANK_A}
C {iopin.sym} -700 -640 0 0 {name=p6 lab=BANK_B}
C {iopin.sym} -700 -600 0 0 {name=p7 lab=EN}
C {iopin.sym} -700 -560 0 0 {name=p8 lab=RST_N}
C {iopin.sym} -700 -520 0 0 {name=p9 lab=TEST}
C {iopin.sym} -700 -480 0 0 {name=p10 lab=CODE_IN3}
C {iopin.sym} -700 -440 0 0 {name=p11 lab=CODE_IN2}
C {iopin.sym} -700 -400 0 0 {name=p12 lab=CODE_IN1}
C {iopin.sym} -700 -360 0 0 {name=p13 lab=CODE_IN0}
C {iopin.sym} -700 -320 0 0 {name=p14 lab=CODE3}
C {iopin.sym} -700 -280 0 0 {name=p15 lab=CODE2}
C {iopin.sym} -700 -240 0 0 {name=p16 lab=CODE1}
C {iopin.sym} -700 -200 0 0 {name=p17 lab=CODE0}
C {iopin.sym} -700 -160 0 0 {name=p18 lab=DEC_OUT}
C {iopin.sym} -700 -120 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -700 -80 0 0 {name=p20 lab=VDDD}
C {iopin.sym} -700 -40 0 0 {name=p21 lab=VSS}
C {wigmat_core.sym} -200 -400 0 0 {name=xcore}
C {lab_pin.sym} -300 -440 0 0 {name=l1 lab=INC}
C {lab_pin.sym} -300 -420 0 0 {name=l2 lab=INC_RTN}
C {lab_pin.sym} -300 -400 0 0 {name=l3 lab=REF}
C {lab_pin.sym} -300 -380 0 0 {name=l4 lab=REF_RTN}
C {lab_pin.sym} -300 -360 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -100 -440 0 1 {name=l6 lab=dec}
C {lab_pin.sym} -100 -420 0 1 {name=l7 lab=ready}
C {lab_pin.sym} -100 -400 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} -100 -380 0 1 {name=l9 lab=VSS}
C {wigmat_ctrl.sym} 200 -400 0 0 {name=xctrl}
C {lab_pin.sym} 100 -480 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 100 -460 0 0 {name=l11 lab=RST_N}
C {lab_pin.sym} 100 -440 0 0 {name=l12 lab=ready}
C {lab_pin.sym} 100 -420 0 0 {name=l13 lab=dec}
C {lab_pin.sym} 100 -400 0 0 {name=l14 lab=TEST}
C {lab_pin.sym} 100 -380 0 0 {name=l15 lab=CODE_IN3}
C {lab_pin.sym} 100 -360 0 0 {name=l16 lab=CODE_IN2}
C {lab_pin.sym} 100 -340 0 0 {name=l17 lab=CODE_IN1}
C {lab_pin.sym} 100 -320 0 0 {name=l18 lab=CODE_IN0}
C {lab_pin.sym} 300 -480 0 1 {name=l19 lab=CODE3}
C {lab_pin.sym} 300 -460 0 1 {name=l20 lab=CODE2}
C {lab_pin.sym} 300 -440 0 1 {name=l21 lab=CODE1}
C {lab_pin.sym} 300 -420 0 1 {name=l22 lab=CODE0}
C {lab_pin.sym} 300 -400 0 1 {name=l23 lab=dec_out_logic}
C {lab_pin.sym} 300 -380 0 1 {name=l24 lab=VDDD}
C {lab_pin.sym} 300 -360 0 1 {name=l25 lab=VSS}
T {SystemVerilog counter; its SPICE view is the d_cosim wrapper} 100 -540 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 500 -500 0 0 {name=xbuf0 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -500 0 0 {name=l100 lab=CODE0}
C {lab_pin.sym} 540 -500 0 1 {name=l101 lab=b0}
C {sky130_stdcells/buf_2.sym} 500 -420 0 0 {name=xbuf1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -420 0 0 {name=l102 lab=CODE1}
C {lab_pin.sym} 540 -420 0 1 {name=l103 lab=b1}
C {sky130_stdcells/buf_2.sym} 500 -340 0 0 {name=xbuf2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -340 0 0 {name=l104 lab=CODE2}
C {lab_pin.sym} 540 -340 0 1 {name=l105 lab=b2}
C {sky130_stdcells/buf_2.sym} 500 -260 0 0 {name=xbuf3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -260 0 0 {name=l26 lab=CODE3}
C {lab_pin.sym} 540 -260 0 1 {name=l27 lab=b3}
T {kit buffers on VDDD drive the bank's inputs} 450 -560 0 0 0.2 0.2 {}
C {wigmat_bank.sym} 900 -400 0 0 {name=xbank}
C {lab_pin.sym} 1000 -450 0 1 {name=l28 lab=BANK_A}
C {lab_pin.sym} 1000 -430 0 1 {name=l29 lab=BANK_B}
C {lab_pin.sym} 800 -450 0 0 {name=l30 lab=b0}
C {lab_pin.sym} 800 -430 0 0 {name=l31 lab=b1}
C {lab_pin.sym} 800 -410 0 0 {name=l32 lab=b2}
C {lab_pin.sym} 800 -390 0 0 {name=l33 lab=b3}
C {lab_pin.sym} 800 -370 0 0 {name=l34 lab=VDDD}
C {lab_pin.sym} 800 -350 0 0 {name=l35 lab=VSS}
C {sky130_stdcells/buf_8.sym} 500 -180 0 0 {name=xbufdec VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -180 0 0 {name=l200 lab=dec_out_logic}
C {lab_pin.sym} 540 -180 0 1 {name=l201 lab=DEC_OUT}
T {DEC_OUT leaves through a kit buffer, low outside tester mode. buf_8: a buf_2 took 20 ns to lift 2 pF of pad and probe at ss_cold} 450 -140 0 0 0.2 0.2 {}
