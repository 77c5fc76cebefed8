* Magnitude line delay

* Inverter
.subckt delay_inv vdd vss a y wn=0.3u wp=0.7u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends delay_inv

* NAND2, signal on the input nearest the output
.subckt delay_nand2 vdd vss a b y
XMA y a s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.17p ps=1.4u pd=1.68u
XMB s1 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.1p ps=1.68u pd=1.4u
XPA y a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XPB y b vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
.ends delay_nand2

* NAND4, signal on the second stack position
* A symmetric NAND4 averages the four stack positions; the second one comes closest to that average.
.subckt delay_nand4 vdd vss a b c d y
XMB y b s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.34p ps=2.4u pd=2.68u $ four in series, twice the NAND2 width
XMA s1 a s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.2p ps=2.4u pd=2.4u
XMC s2 c s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.2p ps=2.4u pd=2.4u
XMD s3 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.2p ps=2.68u pd=2.4u
XPA y a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XPB y b vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XPC y c vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XPD y d vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
.ends delay_nand4

.subckt data_delay vdd vss d_in d_out

* Decode and select, side inputs tied high
* The replica follows a sign path that enters the decode NAND2 on the true sign level, so it leaves out
* the complement inverter. Eight inverting stages then keep the data polarity.
XDEC vdd vss d_in vdd decoded delay_nand2
XSEL vdd vss decoded select delay_inv wn=0.4u wp=0.9u
XPICK vdd vss select vdd picked delay_nand2

* Three more select NAND2 inputs, as each c_k drives four multiplexers
XMLN vss select vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMLP vdd select vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.71p ad=0.71p ps=4.88u pd=4.88u

XMUX vdd vss vdd picked vdd vdd merged delay_nand4

* Tapered buffer, four stages as in the LO buffer
XB1 vdd vss merged b1 delay_inv wn=0.3u wp=0.7u
XB2 vdd vss b1 b2 delay_inv wn=0.6u wp=1.4u
XB3 vdd vss b2 b3 delay_inv wn=1.2u wp=2.8u
XB4 vdd vss b3 d_out delay_inv wn=2.4u wp=5.6u
.ends data_delay
