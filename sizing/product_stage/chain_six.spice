* Cell chain, six inverters

* Six inverters at a fan-out of about two
.subckt cell_chain vdd vss in out weight=1 chain=1.5 rp=2.2
X1 vdd vss in s1 cell_inv wn=0.3u wp={0.3u*rp}
X2 vdd vss s1 s2 cell_inv wn=0.6u wp={0.6u*rp}
XD vdd vss s2 cell_dummy units={9-chain}
X3 vdd vss s2 s3 cell_inv wn={0.15u*chain} wp={0.15u*chain*rp} fingers={weight}
X4 vdd vss s3 s4 cell_inv wn={0.3u*chain} wp={0.3u*chain*rp} fingers={weight}
X5 vdd vss s4 s5 cell_inv wn={0.6u*chain} wp={0.6u*chain*rp} fingers={weight}
X6 vdd vss s5 out cell_inv wn={1.2u*chain} wp={1.2u*chain*rp} fingers={weight}
.ends cell_chain
