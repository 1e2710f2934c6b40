* ab_stage first-cut sizing (alpha 0.2, n 50, gamma 5) used to exercise the layout generator
.subckt ab_stage in out vdd vddo vss vbn vbp vbm
XMI mir in vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XM1 mir mir vss vss sg13_lv_nmos w=5u l=2u ng=1
XM2 a mir vss vss sg13_lv_nmos w=5u l=2u ng=1
XM3 b mir vss vss sg13_lv_nmos w=5u l=2u ng=1
XMPD dp a vdd vdd sg13_lv_pmos w=8u l=1u ng=1
XMP4 a vbp dp vdd sg13_lv_pmos w=8u l=1u ng=1
XMPO out a vddo vddo sg13_lv_pmos w=400u l=1u ng=50
XMND dn b vss vss sg13_lv_nmos w=2u l=1u ng=1
XMN4 b vbn dn vss sg13_lv_nmos w=2u l=1u ng=1
XMNO out b vss vss sg13_lv_nmos w=100u l=1u ng=50
XMB1 a vbm vdd vdd sg13_lv_pmos w=10u l=2u ng=4
XMB2 b vbm vdd vdd sg13_lv_pmos w=15u l=2u ng=6
.ends ab_stage
