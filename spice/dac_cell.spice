* DAC cell

* Symmetric NAND3, three cyclic stack orders
.subckt cell_nand3 vdd vss a b c y pwidth=1.1u
* three parallel stacks so each input sits once at every stack position
XMA1 y a s1a vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.24p ps=1.8u pd=2.08u $ 0.7u per stack keeps each LO line near 0.11 pF
XMB1 s1a b s1b vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.8u pd=1.8u
XMC1 s1b c vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.14p ps=2.08u pd=1.8u
XMB2 y b s2a vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.24p ps=1.8u pd=2.08u
XMC2 s2a c s2b vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.8u pd=1.8u
XMA2 s2b a vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.14p ps=2.08u pd=1.8u
XMC3 y c s3a vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.24p ps=1.8u pd=2.08u
XMA3 s3a a s3b vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.8u pd=1.8u
XMB3 s3b b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.14p ps=2.08u pd=1.8u
XPA y a vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1 as={pwidth*0.34u} ad={pwidth*0.34u} ps={2*pwidth+0.68u} pd={2*pwidth+0.68u} $ sized with the stacks for equal rise and fall
XPB y b vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1 as={pwidth*0.34u} ad={pwidth*0.34u} ps={2*pwidth+0.68u} pd={2*pwidth+0.68u}
XPC y c vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1 as={pwidth*0.34u} ad={pwidth*0.34u} ps={2*pwidth+0.68u} pd={2*pwidth+0.68u}
.ends cell_nand3

* Symmetric NAND2, both stack orders
.subckt cell_nand2 vdd vss a b y
XMA1 y a s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.17p ps=1.4u pd=1.68u $ small input keeps the NAND3 edges fast
XMB1 s1 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.1p ps=1.68u pd=1.4u
XMB2 y b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.17p ps=1.4u pd=1.68u
XMA2 s2 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.1p ps=1.68u pd=1.4u
XPA y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XPB y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends cell_nand2

* Inverter scaled by weight, one finger per weight unit
.subckt cell_inv vdd vss a y wn=0.3u wp=0.7u fingers=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_inv

* Gate load that tops up a small second driver to nine units
.subckt cell_dummy vdd vss a units=1
XMN vss a vss vss sg13_lv_nmos w={units*0.15u} l=0.13u ng=1 as={units*0.05p} ad={units*0.05p} ps={units*0.3u+0.68u} pd={units*0.3u+0.68u}
XMP vdd a vdd vdd sg13_lv_pmos w={units*0.3u} l=0.13u ng=1 as={units*0.1p} ad={units*0.1p} ps={units*0.6u+0.68u} pd={units*0.6u+0.68u}
.ends cell_dummy

.subckt dac_cell vdd vss d_i d_q ip qp in qn outp outn weight=1

* The weight-1 chain is sized as weight 1.5, because its minimum-width devices were 20 ps slow.
.param chain={max(weight,1.5)}

* 25% pulses
XIP vdd vss d_i ip qn i_p_n cell_nand3
XQP vdd vss d_q qp ip q_p_n cell_nand3
XIN vdd vss d_i in qp i_n_n cell_nand3
XQN vdd vss d_q qn in q_n_n cell_nand3

* Interleave I and Q
XSP vdd vss i_p_n q_p_n drive_p cell_nand2
XSN vdd vss i_n_n q_n_n drive_n cell_nand2

* Driver chains, taper about 1.9
* The first driver has one size in every cell and sees nine second-driver units through a dummy,
* so cells of every weight share one delay. Five stages keep every edge near 40 ps, which a
* 102 ps pulse needs to pass without shrinking.
XP1 vdd vss drive_p p1 cell_inv wn=0.5u wp=1.2u
XDP vdd vss p1 cell_dummy units={9-chain}
XP2 vdd vss p1 p2 cell_inv wn={0.15u*chain} wp={0.315u*chain} fingers={weight}
XP3 vdd vss p2 p3 cell_inv wn={0.255u*chain} wp={0.6u*chain} fingers={weight}
XP4 vdd vss p3 p4 cell_inv wn={0.465u*chain} wp={1.16u*chain} fingers={weight}
XP5 vdd vss p4 gate_p cell_inv wn={0.92u*chain} wp={2.18u*chain} fingers={weight}
XN1 vdd vss drive_n n1 cell_inv wn=0.5u wp=1.2u
XDN vdd vss n1 cell_dummy units={9-chain}
XN2 vdd vss n1 n2 cell_inv wn={0.15u*chain} wp={0.315u*chain} fingers={weight}
XN3 vdd vss n2 n3 cell_inv wn={0.255u*chain} wp={0.6u*chain} fingers={weight}
XN4 vdd vss n3 n4 cell_inv wn={0.465u*chain} wp={1.16u*chain} fingers={weight}
XN5 vdd vss n4 gate_n cell_inv wn={0.92u*chain} wp={2.18u*chain} fingers={weight}

* Power inverters
* About 460 ohm per unit, 7 ohm for the 63 units of one side at typical. The smaller switch
* trades 0.6 dB of output power for lower driver power and top-plate swing.
XPWP vdd vss gate_p bottom_p cell_inv wn={1.6u*weight} wp={4.3u*weight} fingers={2*weight}
XPWN vdd vss gate_n bottom_n cell_inv wn={1.6u*weight} wp={4.3u*weight} fingers={2*weight}

* Coupling capacitors, top plate at the summing node
* Width keeps area plus edge capacitance exactly proportional to weight at a fixed 4.1u length.
XCP outp bottom_p cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
XCN outn bottom_n cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
.ends dac_cell
