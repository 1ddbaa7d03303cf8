* hand-written: tical_core as Magic's flat extraction gives it, two fingers a device, each finger its own device with drain and source in either order, inner nets renamed
.subckt tical_core inp inn outp outn vcm cmo cmc vbn vbcn vbp vbn2 vdd vss
X0 XOTA_TAIL inp xota_xpair_mp vss sky130_fd_pr__nfet_01v8_lvt ad=0.70 pd=5.8 as=0.70 ps=5.8 w=4.835 l=0.5
X1 xota_xpair_mp inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.70 pd=5.8 as=0.70 ps=5.8 w=4.835 l=0.5
X2 xota_tail inn xota_xpair_mn vss sky130_fd_pr__nfet_01v8_lvt ad=0.70 pd=5.8 as=0.70 ps=5.8 w=4.835 l=0.5
X3 xota_xpair_mn inn xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.70 pd=5.8 as=0.70 ps=5.8 w=4.835 l=0.5
X4 xota_dp vbcn xota_xpair_mp vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3.99 l=0.15
X5 xota_xpair_mn vbcn xota_dn vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3.99 l=0.15
X6 xota_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X7 vss vbn xota_tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X8 xota_dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.8 as=1.2 ps=8.8 w=8.5 l=1
X9 vdd vbp xota_dn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.8 as=1.2 ps=8.8 w=8.5 l=1
X10 xota_kp cmc vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.98 as=0.2 ps=1.98 w=1.4 l=0.35
X11 vss cmc xota_kn vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.98 as=0.2 ps=1.98 w=1.4 l=0.35
X12 outp xota_dp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=0.35
X13 vdd xota_dn outn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10
+ l=0.35
X14 outp vbn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.19 pd=8.8 as=1.19 ps=8.8 w=8.2 l=0.5
X15 vss vbn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.19 pd=8.8 as=1.19 ps=8.8 w=8.2 l=0.5
X16 xcmfb_vs outp xcmfb_sa vss sky130_fd_pr__nfet_01v8_lvt ad=0.39 pd=3.0 as=0.39 ps=3.0 w=2.7 l=0.5
X17 xcmfb_vc vcm xcmfb_sa vss sky130_fd_pr__nfet_01v8_lvt ad=0.39 pd=3.0 as=0.39 ps=3.0 w=2.7 l=0.5
X18 xcmfb_vs outn xcmfb_sb vss sky130_fd_pr__nfet_01v8_lvt ad=0.39 pd=3.0 as=0.39 ps=3.0 w=2.7 l=0.5
X19 xcmfb_vc vcm xcmfb_sb vss sky130_fd_pr__nfet_01v8_lvt ad=0.39 pd=3.0 as=0.39 ps=3.0 w=2.7 l=0.5
X20 xcmfb_sa vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X21 vss vbn xcmfb_sb vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X22 xcmfb_md xcmfb_vc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X23 xcmfb_vc xcmfb_vc xcmfb_md vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X24 xcmfb_mo xcmfb_vc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X25 cmo xcmfb_vc xcmfb_mo vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X26 xcmfb_cf vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.86 pd=6.1 as=0.86 ps=6.1 w=5.9 l=1
X27 cmo vcm xcmfb_cf vss sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.5 as=0.62 ps=4.5 w=4.25 l=0.5
X28 cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.98 as=0.2 ps=1.98 w=1.4 l=0.35
X29 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X30 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.8 as=1.2 ps=8.8 w=8.5 l=1
X31 xota_dp xota_zp vss sky130_fd_pr__res_high_po_5p73 l=4
X32 xota_zp outp sky130_fd_pr__cap_mim_m3_1 l=28.2 w=28.2
X33 xota_dp vbcn xota_kp vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.98 as=0.2 ps=1.98 w=1.4 l=0.15
X34 xota_kn vbcn xota_dn vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.98 as=0.2 ps=1.98 w=1.4 l=0.15
C0 xota_tail vss 12.1f
C1 outp vss 30.5f
C2 cmo vss 4.2f $ **FLOATING
.ends
