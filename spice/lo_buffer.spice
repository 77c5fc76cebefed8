* LO line buffers

.subckt lo_buffer vdd vss ip_in qp_in in_in qn_in ip qp in qn

* ip chain
XMNIP1 ip_1 ip_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ light load on the NAND4
XMPIP1 ip_1 ip_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNIP2 ip_2 ip_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ taper of two
XMPIP2 ip_2 ip_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNIP3 ip_3 ip_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPIP3 ip_3 ip_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNIP4 ip ip_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ drives about 0.11 pF of line and cells, P/N 2.3 for equal edges
XMPIP4 ip ip_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* qp chain
XMNQP1 qp_1 qp_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPQP1 qp_1 qp_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNQP2 qp_2 qp_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPQP2 qp_2 qp_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNQP3 qp_3 qp_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPQP3 qp_3 qp_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNQP4 qp qp_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQP4 qp qp_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* in chain
XMNIN1 in_1 in_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPIN1 in_1 in_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNIN2 in_2 in_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPIN2 in_2 in_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNIN3 in_3 in_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPIN3 in_3 in_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNIN4 in in_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPIN4 in in_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* qn chain
XMNQN1 qn_1 qn_in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMPQN1 qn_1 qn_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMNQN2 qn_2 qn_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPQN2 qn_2 qn_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNQN3 qn_3 qn_2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPQN3 qn_3 qn_2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMNQN4 qn qn_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQN4 qn qn_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* cross-coupled output pairs
XMNXIP in ip vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ a sixth of the last stage, holds the pair complementary
XMPXIP in ip vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMNXIN ip in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPXIN ip in vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMNXQP qn qp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPXQP qn qp vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMNXQN qp qn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPXQN qp qn vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* estimated wire loads
XCWIP_2 ip_2 vss cparasitic c=3f
XCWQP_2 qp_2 vss cparasitic c=3f
XCWIN_2 in_2 vss cparasitic c=3f
XCWQN_2 qn_2 vss cparasitic c=3f
XCWIP_3 ip_3 vss cparasitic c=3f
XCWQP_3 qp_3 vss cparasitic c=3f
XCWIN_3 in_3 vss cparasitic c=3f
XCWQN_3 qn_3 vss cparasitic c=3f

.ends lo_buffer
