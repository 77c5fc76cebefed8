* LO line buffers

.subckt lo_buffer vdd vss ip_in qp_in in_in qn_in ip qp in qn

* ip chain
XMNIP1 ip_1 ip_in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ light load on the NAND4
XMPIP1 ip_1 ip_in vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
XMNIP2 ip_2 ip_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ taper of two
XMPIP2 ip_2 ip_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNIP3 ip_3 ip_2 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=4 as=3.0475p ad=2.185p ps=19.37u pd=13.02u $ P/N 2.2 sets the line duty, the other stages stay at 2
XMPIP3 ip_3 ip_2 vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=4 as=6.7575p ad=4.845p ps=40.37u pd=27.02u
XMNIP4 ip ip_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ drives about 0.11 pF of line and cells, P/N 2.3 for equal edges
XMPIP4 ip ip_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* qp chain
XMNQP1 qp_1 qp_in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMPQP1 qp_1 qp_in vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
XMNQP2 qp_2 qp_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPQP2 qp_2 qp_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNQP3 qp_3 qp_2 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=4 as=3.0475p ad=2.185p ps=19.37u pd=13.02u
XMPQP3 qp_3 qp_2 vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=4 as=6.7575p ad=4.845p ps=40.37u pd=27.02u
XMNQP4 qp qp_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQP4 qp qp_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* in chain
XMNIN1 in_1 in_in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMPIN1 in_1 in_in vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
XMNIN2 in_2 in_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPIN2 in_2 in_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNIN3 in_3 in_2 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=4 as=3.0475p ad=2.185p ps=19.37u pd=13.02u
XMPIN3 in_3 in_2 vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=4 as=6.7575p ad=4.845p ps=40.37u pd=27.02u
XMNIN4 in in_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPIN4 in in_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* qn chain
XMNQN1 qn_1 qn_in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMPQN1 qn_1 qn_in vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
XMNQN2 qn_2 qn_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPQN2 qn_2 qn_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMNQN3 qn_3 qn_2 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=4 as=3.0475p ad=2.185p ps=19.37u pd=13.02u
XMPQN3 qn_3 qn_2 vdd vdd sg13_lv_pmos w=25.5u l=0.13u ng=4 as=6.7575p ad=4.845p ps=40.37u pd=27.02u
XMNQN4 qn qn_3 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMPQN4 qn qn_3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* cross-coupled output pairs
XMNXIP in ip vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ a twelfth of the last stage, holds the pair complementary without slowing the edges
XMPXIP in ip vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXIN ip in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXIN ip in vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXQP qn qp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXQP qn qp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMNXQN qp qn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPXQN qp qn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u

.ends lo_buffer
