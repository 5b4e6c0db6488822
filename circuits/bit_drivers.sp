* DAC bit drivers
.subckt bit_drivers code0 code1 code2 code3 code4 en_buf b0 b1 b2 b3 b4 vdd vss

* enable gates
xgate0 gate0 code0 en_buf vdd vss sg13g2_and2_1
xgate1 gate1 code1 en_buf vdd vss sg13g2_and2_1
xgate2 gate2 code2 en_buf vdd vss sg13g2_and2_1
xgate3 gate3 code3 en_buf vdd vss sg13g2_and2_1
xgate4 gate4 code4 en_buf vdd vss sg13g2_and2_2

* drivers
* Every stage of every bit runs at a fanout of about 3, so the five bits switch together. The last
* stage drives 24 um of switch gate per LSB (24 um on bit 0 to 384 um on bit 4) from 7.4 um of
* output per LSB, and each pre-driver drives about three times its own output width.
xpre0 drive0 gate0 vdd vss sg13g2_buf_1
xpre1 drive1 gate1 vdd vss sg13g2_buf_1
xpre2 drive2 gate2 vdd vss sg13g2_buf_2
xpre3 drive3 gate3 vdd vss sg13g2_buf_4
xpre4 drive4 gate4 vdd vss sg13g2_buf_8
xdrive0 b0 drive0 vdd vss sg13g2_buf_4
xdrive1 b1 drive1 vdd vss sg13g2_buf_8
xdrive2 b2 drive2 vdd vss sg13g2_buf_16
xdrive3a b3 drive3 vdd vss sg13g2_buf_16
xdrive3b b3 drive3 vdd vss sg13g2_buf_16
xdrive4a b4 drive4 vdd vss sg13g2_buf_16
xdrive4b b4 drive4 vdd vss sg13g2_buf_16
xdrive4c b4 drive4 vdd vss sg13g2_buf_16
xdrive4d b4 drive4 vdd vss sg13g2_buf_16

* estimated wiring between stages
xwire0 drive0 vss cparasitic c=2f
xwire1 drive1 vss cparasitic c=2f
xwire2 drive2 vss cparasitic c=3f
xwire3 drive3 vss cparasitic c=4f
xwire4 drive4 vss cparasitic c=6f
.ends bit_drivers
