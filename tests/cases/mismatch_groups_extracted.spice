* wigmat_core, extracted by Magic
.subckt wigmat_core INC INC_RTN VDDA VSS
X1 INC xlimi_g1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 xlimi_g1p net_11_2 VSS sky130_fd_pr__res_high_po_0p35 l=15
X3 net_11_2 vcm VSS sky130_fd_pr__res_high_po_0p35 l=15
X4 ainc VDDA VSS sky130_fd_pr__res_high_po_1p41 l=3.6
X5 ainc xlimi_g1p xlimi_tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=2.64 pd=18.64 as=3.8 ps=27.8 w=16 l=0.15 nf=8
X6 VSS ib1 xlimi_tail1 VSS sky130_fd_pr__nfet_01v8 ad=39.382 pd=287.84 as=36.569 ps=267.28 w=252.2 l=0.5 nf=52
X7 VSS ib1 ib1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5 nf=1
X8 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X9 vcm VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X10 ib1 xbias_pb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=4.64 pd=34.32 as=4.64 ps=34.32 w=16 l=1 nf=4
X11 VDDA xbias_pb xbias_pb VDDA sky130_fd_pr__pfet_01v8 ad=2.32 pd=17.16 as=2.32 ps=17.16 w=8 l=1 nf=2
X12 VSS ib3 ib3 VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=13.16 as=1.74 ps=13.16 w=6 l=0.5 nf=2
X13 VSS ib3 xgil_taila VSS sky130_fd_pr__nfet_01v8 ad=13.05 pd=98.7 as=13.05 ps=98.7 w=45 l=0.5 nf=15
X14 xgil_sap xgil_gbpl xgil_taila VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.3 nf=2
X15 xgil_sap xgil_gapq xgil_xn VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.3 nf=2
X16 xgil_sbp xgil_gapl xgil_tailb VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.3 nf=2
X17 xgil_xp VDDA VSS sky130_fd_pr__res_high_po_5p73 l=26
X18 xgil_xp net_40_7 VSS sky130_fd_pr__res_high_po_5p73 l=89.5
X19 net_40_7 filt_p VSS sky130_fd_pr__res_high_po_5p73 l=89.5
X20 xgil_gapq ainc sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X21 VDDA dec_mid sky130_fd_pr__cap_mim_m3_1 l=23.33 w=23.33
X22 ainc ainc VSS sky130_fd_pr__res_high_po_1p41 l=3.6
Cw0 ainc VSS 1.5e-15
Cw1 net_40_7 VSS 2.25e-16
.ends wigmat_core
