* ab_stage of the line driver with MC split in four, the series RC from A to vdd (RA, MCA1 to MCA4)
* and MN4 at 0.42 by 0.7 um
.subckt ab_stage in out vdd vddo vss vbn vbp vbm
XMI mir in vdd vdd sg13_lv_pmos w=25.86u l=0.35u ng=6
XM1 mir mir vss vss sg13_lv_nmos w=1.64u l=2u ng=2
XM2 a mir vss vss sg13_lv_nmos w=1.64u l=2u ng=2
XM3 b mir vss vss sg13_lv_nmos w=1.64u l=2u ng=2
XMPD dp a vdd vdd sg13_lv_pmos w=7.3u l=0.35u ng=2
XMP4 a vbp dp vdd sg13_lv_pmos w=7.3u l=0.35u ng=2
XMPO out a vddo vddo sg13_lv_pmos w=109.5u l=0.35u ng=30
XMND dn b vss vss sg13_lv_nmos w=2.1u l=0.35u ng=1
XMN4 b vbn dn vss sg13_lv_nmos w=0.42u l=0.7u ng=1
XMNO out b vss vss sg13_lv_nmos w=31.5u l=0.35u ng=15
XMB1 a vbm vdd vdd sg13_lv_pmos w=3.56u l=2u ng=1
XMB2 b vbm vdd vdd sg13_lv_pmos w=10.68u l=2u ng=3
XRZ b bz vss rppd w=0.5u l=19.42u
XMC1 vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=1
XMC2 vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=1
XMC3 vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=1
XMC4 vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=1
XRA a az vss rppd w=0.5u l=19.42u
XMCA1 vdd az vdd vdd sg13_lv_pmos w=9.05u l=9.05u ng=1
XMCA2 vdd az vdd vdd sg13_lv_pmos w=9.05u l=9.05u ng=1
XMCA3 vdd az vdd vdd sg13_lv_pmos w=9.05u l=9.05u ng=1
XMCA4 vdd az vdd vdd sg13_lv_pmos w=9.05u l=9.05u ng=1
.ends ab_stage
