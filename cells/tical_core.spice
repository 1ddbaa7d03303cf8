* Op-amp and common-mode feedback, the drawn core
.subckt tical_core inp inn outp outn vcm cmo cmc vbn vbcn vbp vbn2 cc cc_b vdd vss
xota inp inn outp outn cmc vbn vbcn vbp vbn2 cc cc_b vdd vss tical_ota
xcmfb outp outn vcm cmo vbn vdd vss tical_cmfb
.ends tical_core
