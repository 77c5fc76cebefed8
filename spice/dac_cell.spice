* DAC cell

* Head, symmetric AOI22
* Output is NOT(x1.e1 + x2.e2). The series PMOS pair is split into two half-width stacks of
* opposite order, so both branches see the same stack position. The static enable devices are
* twice as wide as the LO devices, which speeds the head without loading the LO lines.
.subckt cell_head vdd vss x1 e1 x2 e2 y wn=1.2u wp=1.4u we=2
XNX1 y x1 s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u} pd={2*wn+0.68u} $ LO input next to the output in both branches
XNE1 s1 e1 vss vss sg13_lv_nmos w={wn*we} l=0.13u ng=1 as={0.34u*wn*we} ad={0.2u*wn*we} ps={2*wn*we+0.68u} pd={2*wn*we+0.4u}
XNX2 y x2 s2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u} pd={2*wn+0.68u}
XNE2 s2 e2 vss vss sg13_lv_nmos w={wn*we} l=0.13u ng=1 as={0.34u*wn*we} ad={0.2u*wn*we} ps={2*wn*we+0.68u} pd={2*wn*we+0.4u}
XP1X1 t1 x1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.2u*wp} ps={2*wp+0.68u} pd={2*wp+0.4u}
XP1E1 t1 e1 vdd vdd sg13_lv_pmos w={wp*we} l=0.13u ng=1 as={0.34u*wp*we} ad={0.2u*wp*we} ps={2*wp*we+0.68u} pd={2*wp*we+0.4u}
XP1X2 y x2 t1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.2u*wp} ad={0.34u*wp} ps={2*wp+0.4u} pd={2*wp+0.68u}
XP1E2 y e2 t1 vdd sg13_lv_pmos w={wp*we} l=0.13u ng=1 as={0.2u*wp*we} ad={0.34u*wp*we} ps={2*wp*we+0.4u} pd={2*wp*we+0.68u}
XP2X2 t2 x2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.2u*wp} ps={2*wp+0.68u} pd={2*wp+0.4u}
XP2E2 t2 e2 vdd vdd sg13_lv_pmos w={wp*we} l=0.13u ng=1 as={0.34u*wp*we} ad={0.2u*wp*we} ps={2*wp*we+0.68u} pd={2*wp*we+0.4u}
XP2X1 y x1 t2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.2u*wp} ad={0.34u*wp} ps={2*wp+0.4u} pd={2*wp+0.68u}
XP2E1 y e1 t2 vdd sg13_lv_pmos w={wp*we} l=0.13u ng=1 as={0.2u*wp*we} ad={0.34u*wp*we} ps={2*wp*we+0.4u} pd={2*wp*we+0.68u}
.ends cell_head

* Load-only branch, one head branch with its output left open
.subckt cell_stub vdd vss x e wn=1.2u wp=1.4u
XNX open x s vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u} pd={2*wn+0.68u}
XNE s e vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={0.68u*wn} ad={0.4u*wn} ps={4*wn+0.68u} pd={4*wn+0.4u}
XPX open x vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1 as={0.68u*wp} ad={0.68u*wp} ps={4*wp+0.68u} pd={4*wp+0.68u} $ both PMOS of the head input in one device
XPE open e vdd vdd sg13_lv_pmos w={4*wp} l=0.13u ng=1 as={1.36u*wp} ad={1.36u*wp} ps={8*wp+0.68u} pd={8*wp+0.68u}
.ends cell_stub

* NOR2 for the load-only enable
.subckt cell_nor2 vdd vss a b y
XNA y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB y b t vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.48p ad=0.816p ps=5.2u pd=5.48u
XPA t a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.48p ps=5.48u pd=5.2u
.ends cell_nor2

* NAND2 for the enables
* Each enable drives the wide enable devices of two heads, about 20 fF.
.subckt cell_nand2 vdd vss a b y
XNA y a s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.24p ad=0.408p ps=2.8u pd=3.08u
XNB s b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.24p ps=3.08u pd=2.8u
XPA y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XPB y b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends cell_nand2

* Pre-driver, symmetric NAND2 with both stack orders
* wn is each stack device, so the two stacks pull down like one inverter NMOS of width wn.
.subckt cell_predrive vdd vss a b y wn=1u wp=3u fingers=1
XNA1 y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u*fingers} pd={2*wn+0.68u*fingers}
XNB1 s1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.34u*wn} ad={0.2u*wn} ps={2*wn+0.68u*fingers} pd={2*wn+0.4u*fingers}
XNB2 y b s2 vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.2u*wn} ad={0.34u*wn} ps={2*wn+0.4u*fingers} pd={2*wn+0.68u*fingers}
XNA2 s2 a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.34u*wn} ad={0.2u*wn} ps={2*wn+0.68u*fingers} pd={2*wn+0.4u*fingers}
XPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
XPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u*fingers} pd={2*wp+0.68u*fingers}
.ends cell_predrive

* Inverter, one or more fingers
.subckt cell_inv vdd vss a y wn=0.3u wp=0.7u fingers=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} as={0.17u*wn*(1+1/fingers)} ad={0.17u*wn*(1+1/fingers)} ps={(wn+0.34u*fingers)*(1+1/fingers)} pd={(wn+0.34u*fingers)*(1+1/fingers)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} as={0.17u*wp*(1+1/fingers)} ad={0.17u*wp*(1+1/fingers)} ps={(wp+0.34u*fingers)*(1+1/fingers)} pd={(wp+0.34u*fingers)*(1+1/fingers)}
.ends cell_inv

* Gate-only load of the given widths
.subckt cell_pad vdd vss a wn=0.5u wp=1.2u
XMN vss a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP vdd a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends cell_pad

* One side, heads to power inverter
.subckt cell_side vdd vss carrier carrier_n enable_or enable_and select_i enable_i select_q enable_q
+ bottom weight=1 wn1=1.4u wp1=3.3u wn2=0.32u wp2=0.73u wn3=0.57u wp3=1.33u wn4=1u wp4=2.4u
+ wn5=1.8u wp5=4.3u wnd=1.7u wpd=4.5u wnp=1.8u wpp=4.3u

* Heads, one size in every cell
* The carrier head's held-off branch takes the complement line, as the select head's idle branch
* always does, so both heads switch alike. A separate load-only branch on the carrier keeps
* exactly one toggling branch on the head output in every data state, and a held-off branch
* on select_i gives every LO line three head inputs.
XHA vdd vss carrier enable_or carrier_n vss carrier_head cell_head
XHL vdd vss carrier enable_and cell_stub
XHB vdd vss select_i enable_i select_q enable_q select_head cell_head
XHD vdd vss select_i vss cell_stub

* Chains, first stage fixed, then by weight
* The stages after the first are sized as weight plus two, because the single-finger devices of
* the small cells carry more junction per width and run slower at the same fan-out. Gate-only
* pads bring the first stage's load to 10.5 units in every cell.
.param chain={weight+2}
XA1 vdd vss carrier_head carrier_1 cell_inv wn={wn1} wp={wp1}
XB1 vdd vss select_head select_1 cell_inv wn={wn1} wp={wp1}
XAP vdd vss carrier_1 cell_pad wn={wn2*(10.5-chain)} wp={wp2*(10.5-chain)}
XBP vdd vss select_1 cell_pad wn={wn2*(10.5-chain)} wp={wp2*(10.5-chain)}
XA2 vdd vss carrier_1 carrier_2 cell_inv wn={wn2*chain} wp={wp2*chain} fingers={weight}
XB2 vdd vss select_1 select_2 cell_inv wn={wn2*chain} wp={wp2*chain} fingers={weight}
XA3 vdd vss carrier_2 carrier_3 cell_inv wn={wn3*chain} wp={wp3*chain} fingers={weight}
XB3 vdd vss select_2 select_3 cell_inv wn={wn3*chain} wp={wp3*chain} fingers={weight}
XA4 vdd vss carrier_3 carrier_4 cell_inv wn={wn4*chain} wp={wp4*chain} fingers={weight}
XB4 vdd vss select_3 select_4 cell_inv wn={wn4*chain} wp={wp4*chain} fingers={weight}
XA5 vdd vss carrier_4 carrier_5 cell_inv wn={wn5*chain} wp={wp5*chain} fingers={weight}
XB5 vdd vss select_4 select_5 cell_inv wn={wn5*chain} wp={wp5*chain} fingers={weight}

* Pre-driver
* Sized at a fan-out of about 0.8 into the power inverter, below the planned 1.5, to speed its
* edges at the slow corner, where the single pulses still come out short.
XPD vdd vss carrier_5 select_5 gate cell_predrive wn={wnd*weight} wp={wpd*weight} fingers={weight}

* Power inverter
* The NMOS gives about 345 ohm a unit at typical, 9 ps with the 25.9 fF unit capacitor, which
* bounds the kick on a held drain. Against the earlier 1.6u it adds about 20 fF of gate a side
* over 63 units, about 0.1 mW at full code by C V^2 f. The PMOS stays at 4.3u (about 490 ohm).
XPW vdd vss gate bottom cell_inv wn={wnp*weight} wp={wpp*weight} fingers={2*weight}
.ends cell_side

.subckt dac_cell vdd vss d_i d_q ip qp in qn outp outn weight=1

* Enables, all through one NAND2 so that a data change reaches every head together
XDI vdd vss d_i data_i_n cell_inv wn=0.8u wp=1.8u
XDQ vdd vss d_q data_q_n cell_inv wn=0.8u wp=1.8u
XEOR vdd vss data_i_n data_q_n enable_or cell_nand2
XEI vdd vss data_i_n vdd enable_i cell_nand2
XEQ vdd vss data_q_n vdd enable_q cell_nand2
XEAND vdd vss data_i_n data_q_n enable_and cell_nor2

* Sides
XP vdd vss ip in enable_or enable_and qn enable_i qp enable_q bottom_p cell_side weight={weight}
XN vdd vss in ip enable_or enable_and qp enable_i qn enable_q bottom_n cell_side weight={weight}

* Coupling capacitors, top plate at the summing node
* Width keeps area plus edge capacitance exactly proportional to weight at a fixed 4.1u length.
XCP outp bottom_p cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
XCN outn bottom_n cap_cmim w={(weight*25.87-0.328)/6.23*1u} l=4.1u
.ends dac_cell
