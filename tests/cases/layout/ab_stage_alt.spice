* ab_stage alternative sizing (short output fingers, mirror at 1 um) for the layout generator
.subckt ab_stage in out vdd vddo vss vbn vbp vbm
XMI mir in vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6
XM1 mir mir vss vss sg13_lv_nmos w=4u l=1u ng=2
XM2 a mir vss vss sg13_lv_nmos w=6u l=1u ng=3
XM3 b mir vss vss sg13_lv_nmos w=8u l=1u ng=4
XMPD dp a vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XMP4 a vbp dp vdd sg13_lv_pmos w=6u l=0.5u ng=1
XMPO out a vddo vddo sg13_lv_pmos w=180u l=0.5u ng=30
XMND dn b vss vss sg13_lv_nmos w=3u l=0.5u ng=2
XMN4 b vbn dn vss sg13_lv_nmos w=1.5u l=0.5u ng=1
XMNO out b vss vss sg13_lv_nmos w=45u l=0.5u ng=30
XMB1 a vbm vdd vdd sg13_lv_pmos w=6u l=1u ng=4
XMB2 b vbm vdd vdd sg13_lv_pmos w=9u l=1u ng=6
.ends ab_stage
