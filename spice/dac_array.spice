* DAC array

.include dac_cell.spice
.include data_delay.spice

.subckt dac_array vdd vss ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 bi0 bi1 bi2 bq0 bq1 bq2
+ ip qp in qn outp outn vcm

* Magnitude delays
XDI0 vdd vss ti0 di0 data_delay
XDI1 vdd vss ti1 di1 data_delay
XDI2 vdd vss ti2 di2 data_delay
XDI3 vdd vss ti3 di3 data_delay
XDI4 vdd vss ti4 di4 data_delay
XDI5 vdd vss ti5 di5 data_delay
XDI6 vdd vss ti6 di6 data_delay
XDQ0 vdd vss tq0 dq0 data_delay
XDQ1 vdd vss tq1 dq1 data_delay
XDQ2 vdd vss tq2 dq2 data_delay
XDQ3 vdd vss tq3 dq3 data_delay
XDQ4 vdd vss tq4 dq4 data_delay
XDQ5 vdd vss tq5 dq5 data_delay
XDQ6 vdd vss tq6 dq6 data_delay
XDBI2 vdd vss bi2 dbi2 data_delay
XDBI1 vdd vss bi1 dbi1 data_delay
XDBI0 vdd vss bi0 dbi0 data_delay
XDBQ2 vdd vss bq2 dbq2 data_delay
XDBQ1 vdd vss bq1 dbq1 data_delay
XDBQ0 vdd vss bq0 dbq0 data_delay

* Data wires, about 150 um each
XWI0 di0 vss cparasitic c=20f
XWI1 di1 vss cparasitic c=20f
XWI2 di2 vss cparasitic c=20f
XWI3 di3 vss cparasitic c=20f
XWI4 di4 vss cparasitic c=20f
XWI5 di5 vss cparasitic c=20f
XWI6 di6 vss cparasitic c=20f
XWQ0 dq0 vss cparasitic c=20f
XWQ1 dq1 vss cparasitic c=20f
XWQ2 dq2 vss cparasitic c=20f
XWQ3 dq3 vss cparasitic c=20f
XWQ4 dq4 vss cparasitic c=20f
XWQ5 dq5 vss cparasitic c=20f
XWQ6 dq6 vss cparasitic c=20f
XWBI2 dbi2 vss cparasitic c=20f
XWBI1 dbi1 vss cparasitic c=20f
XWBI0 dbi0 vss cparasitic c=20f
XWBQ2 dbq2 vss cparasitic c=20f
XWBQ1 dbq1 vss cparasitic c=20f
XWBQ0 dbq0 vss cparasitic c=20f

* LO lines in three sections along the array
* The kit has no metal resistor model, so an rsil segment of about 8 ohm stands for 100 um of line.
XRIP1 ip ip_mid vss rsil w=2u l=1u
XRIP2 ip_mid ip_end vss rsil w=2u l=1u
XRQP1 qp qp_mid vss rsil w=2u l=1u
XRQP2 qp_mid qp_end vss rsil w=2u l=1u
XRIN1 in in_mid vss rsil w=2u l=1u
XRIN2 in_mid in_end vss rsil w=2u l=1u
XRQN1 qn qn_mid vss rsil w=2u l=1u
XRQN2 qn_mid qn_end vss rsil w=2u l=1u
XLIP0 ip vss cparasitic c=10f
XLIP1 ip_mid vss cparasitic c=10f
XLIP2 ip_end vss cparasitic c=10f
XLQP0 qp vss cparasitic c=10f
XLQP1 qp_mid vss cparasitic c=10f
XLQP2 qp_end vss cparasitic c=10f
XLIN0 in vss cparasitic c=10f
XLIN1 in_mid vss cparasitic c=10f
XLIN2 in_end vss cparasitic c=10f
XLQN0 qn vss cparasitic c=10f
XLQN1 qn_mid vss cparasitic c=10f
XLQN2 qn_end vss cparasitic c=10f

* Thermometer cells
X0 vdd vss di0 dq0 ip qp in qn outp outn dac_cell weight=8
X1 vdd vss di1 dq1 ip qp in qn outp outn dac_cell weight=8
X2 vdd vss di2 dq2 ip qp in qn outp outn dac_cell weight=8
X3 vdd vss di3 dq3 ip qp in qn outp outn dac_cell weight=8
X4 vdd vss di4 dq4 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8
X5 vdd vss di5 dq5 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8
X6 vdd vss di6 dq6 ip_mid qp_mid in_mid qn_mid outp outn dac_cell weight=8

* Binary cells
X7 vdd vss dbi2 dbq2 ip_end qp_end in_end qn_end outp outn dac_cell weight=4
X8 vdd vss dbi1 dbq1 ip_end qp_end in_end qn_end outp outn dac_cell weight=2
X9 vdd vss dbi0 dbq0 ip_end qp_end in_end qn_end outp outn dac_cell weight=1

* Summing node wires
XSP outp vss cparasitic c=60f
XSN outn vss cparasitic c=60f

* Summing node shunt capacitors
* Slow the top-plate edges that kick the drains of the cells through their coupling capacitors.
* With the balun tuned to the total capacitance, the shunt costs no output power at typical
* (8.79 dBm at full code with 2 pF a side against 8.54 dBm with none) and about 1.3 mW of supply at
* (63, 0). It lowers the worst power-stage voltage from 1.57 V to 1.37 V at typical, and from 1.54 V
* with 1 pF to 1.51 V at fast.
* Return them to vcm, not vss, so that each sees the output swing alone rather than vcm plus the swing.
XSHP outp vcm cap_cmim w=36.5u l=36.5u $ 2 pF
XSHN outn vcm cap_cmim w=36.5u l=36.5u

* Top-plate bias
* The port vcm feeds the balun's centre tap, so the IP biases its own top plates.
* Every idle cell holds its bottom plate at vss, so its coupling capacitor sees vcm plus the top-plate
* swing, while a switching cell's sees about half the supply. A bias of 0.45 vdd keeps the idle ones
* below 1.32 V at typical with the full-code swing of about 0.76 V.
XRTOP vdd vcm vss rppd w=2u l=4.84u $ 660 ohm
XRBOT vcm vss vss rppd w=2u l=3.92u $ 540 ohm, 297 ohm source at 1.2 mW
XCDEC vcm vss cap_cmim w=213u l=213u $ 68 pF holds the step at a code change below 40 mV at every corner
.ends dac_array
