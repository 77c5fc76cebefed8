* Magnitude line delay

.subckt data_delay vdd vss d_in d_out

* Decode NAND2, side input tied high
* Tied PMOS are left out of both NAND gates, because they are off and only add a little drain capacitance.
XMDA decoded d_in decode_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDB decode_s vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP decoded d_in vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* Select driver
XMSN select decoded vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ small driver into a fan-out of about four, as each of c1 to c4 drives eight select gates
XMSP select decoded vdd vdd sg13_lv_pmos w=1.61u l=0.13u ng=1 as=0.547p ad=0.547p ps=3.9u pd=3.9u

* Multiplexer gate, select input only
* The phase device of the selector's NAND2 is left out, so this stage is an inverter and the replica keeps 20 MOS.
XMMN picked select vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMMP picked select vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=1 as=2.346p ad=2.346p ps=14.48u pd=14.48u

* NAND4, signal on the second stack position, side inputs tied high
XM4A merged vdd merge_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4B merge_s1 picked merge_s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4C merge_s2 vdd merge_s3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4D merge_s3 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4P merged picked vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u

* Line buffer, four stages
XMB1N buffer1 merged vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1P buffer1 merged vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMB2N buffer2 buffer1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2P buffer2 buffer1 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
XMB3N buffer3 buffer2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB3P buffer3 buffer2 vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=1 as=2.346p ad=2.346p ps=14.48u pd=14.48u

* Line resistance before the last stage
* About 2.2 kohm into the last stage's gate. Its delay moves only with the resistor corner (2.0 to 2.4 kohm),
* so the replica slows less at the slow corner, as the LO path does. From typical to slow the LO path
* slows about 1.49 times, and the gate-only sizings tried, with the kit buffer, 1.57 to 1.60 times.
XRLINE buffer3 line vss rppd w=0.5u l=4u
XMB4N d_out line vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB4P d_out line vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=1 as=2.346p ad=2.346p ps=14.48u pd=14.48u
.ends data_delay
