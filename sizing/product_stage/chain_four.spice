* Cell chain, four inverters

* Four inverters at a fan-out of about three
.subckt cell_chain vdd vss in out weight=1 chain=1.5 rp=2.2
X1 vdd vss in s1 cell_inv wn=0.4u wp={0.4u*rp}
XD vdd vss s1 cell_dummy units={9-chain}
X2 vdd vss s1 s2 cell_inv wn={0.15u*chain} wp={0.15u*chain*rp} fingers={weight}
X3 vdd vss s2 s3 cell_inv wn={0.42u*chain} wp={0.42u*chain*rp} fingers={weight}
X4 vdd vss s3 out cell_inv wn={1.2u*chain} wp={1.2u*chain*rp} fingers={weight}
.ends cell_chain
