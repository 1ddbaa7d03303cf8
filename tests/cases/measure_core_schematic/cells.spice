* recorded: the cells of an ac bench run at tt on the schematic, as signoff wrote them, with the sink cascodes added by hand
* sky130_fd_sc_hd__inv_4
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_4

* tical_feedback
.subckt tical_feedback inp inn outp outn vss
xrf_p outn inp vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xcf_p outn inp sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrf_n outp inn vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xcf_n outp inn sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
cw_inp inp vss 20f
cw_inn inn vss 20f
.ends tical_feedback

* tical_bias
.subckt tical_bias iref vcm vbn vbcn vbp vbn2 vdd vss
xrep_ref iref vcm tref vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xref tref vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrgate iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=10
xnp tp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrep_p vbp vcm tp vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc tc vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrep_c vdd vcm tc vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xshift xc tc vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xcas_rep vbcn vbcn xc vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpn2 vbn2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode_n2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vbcn vbcn vss 10f
cw_vbn2 vbn2 vss 20f
.ends tical_bias

* tical_ota
.subckt tical_pair inp inn dp dn tail vbcn vss
xin_p mp inp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=116.04 nf=24 ad=16.83 as=17.53 pd=121.6 ps=126.7
xin_n mn inn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=116.04 nf=24 ad=16.83 as=17.53 pd=121.6 ps=126.7
xcas_p dp vbcn mp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=23.94 nf=6 ad=3.471 as=4.628 pd=25.68 ps=34.24
xcas_n dn vbcn mn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=23.94 nf=6 ad=3.471 as=4.628 pd=25.68 ps=34.24
.ends tical_pair

.subckt tical_ota inp inn outp outn cmc vbn vbcn vbp vbn2 vdd vss
xpair inp inn dp dn tail vbcn vss tical_pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=285 l=1 nf=57 ad=41.33 as=42.05 pd=301.6 ps=306.9
xload_p dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=204 l=1 nf=24 ad=29.58 as=32.05 pd=210.9 ps=228.3
xload_n dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=204 l=1 nf=24 ad=29.58 as=32.05 pd=210.9 ps=228.3
xsink_p kp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.35 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9
xsink_n kn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.35 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9
xsink_cas_p dp vbcn kp vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9
xsink_cas_n dn vbcn kn vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9
xdrv_p outp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xdrv_n outn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xsrc_p outp vbn2 vss vss sky130_fd_pr__nfet_01v8 w=82 l=0.5 nf=10 ad=11.89 as=14.27 pd=84.9 ps=101.9
xsrc_n outn vbn2 vss vss sky130_fd_pr__nfet_01v8 w=82 l=0.5 nf=10 ad=11.89 as=14.27 pd=84.9 ps=101.9
xrz_p dp zp vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrz_n dn zn vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xcc_p zp outp sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xcc_n zn outn sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
.ends tical_ota

* tical_cmfb
.subckt tical_cmfb outp outn vcm cmo vbn vdd vss
xsense_p vs outp sa vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
xref_p vc vcm sa vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
xsense_n vs outn sb vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
xref_n vc vcm sb vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.5 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
xtail_a sa vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xtail_b sb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsense_load_d sd vs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsense_load_dc vs vs sd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_d md vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_dc vc vc md vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_o mo vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmirror_oc cmo vc mo vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xlead_p outp vc sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xlead_n outn vc sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xfixed cf vbn vss vss sky130_fd_pr__nfet_01v8 w=47.2 l=1 nf=8 ad=6.844 as=7.70 pd=49.52 ps=55.71
xfixed_cas cmo vcm cf vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.5 nf=8 ad=4.93 as=5.546 pd=36.32 ps=40.86
xdiode cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
.ends tical_cmfb
