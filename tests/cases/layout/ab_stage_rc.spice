* ab_stage with MN4 at a tenth of MND and the series RC from B to vss (RZ, MC), sized by mast size lv
.subckt ab_stage in out vdd vddo vss vbn vbp vbm
XMI mir in vdd vdd sg13_lv_pmos w=25.86u l=0.35u ng=6
XM1 mir mir vss vss sg13_lv_nmos w=1.74u l=2u ng=2
XM2 a mir vss vss sg13_lv_nmos w=1.74u l=2u ng=2
XM3 b mir vss vss sg13_lv_nmos w=1.74u l=2u ng=2
XMPD dp a vdd vdd sg13_lv_pmos w=7.3u l=0.35u ng=2
XMP4 a vbp dp vdd sg13_lv_pmos w=7.3u l=0.35u ng=2
XMPO out a vddo vddo sg13_lv_pmos w=109.5u l=0.35u ng=30
XMND dn b vss vss sg13_lv_nmos w=2.1u l=0.35u ng=1
XMN4 b vbn dn vss sg13_lv_nmos w=0.21u l=0.35u ng=1
XMNO out b vss vss sg13_lv_nmos w=31.5u l=0.35u ng=15
XMB1 a vbm vdd vdd sg13_lv_pmos w=3.78u l=2u ng=1
XMB2 b vbm vdd vdd sg13_lv_pmos w=11.34u l=2u ng=3
XRZ b bz vss rppd w=0.5u l=9.6u
XMC vss bz vss vss sg13_lv_nmos w=6u l=6u ng=1
.ends ab_stage
