* next stage input: 400 fF coupling into a common-emitter npn13G2 at 1.5 mA
.subckt next_stage in vcc gnd
xc1 in base cap_cmim w=16.3u l=16.3u m=1
xq1 coll base gnd gnd npn13G2 nx=2
rc vcc coll 300
* base bias from a diode replica fed 1.5 mA
ib vcc diode 1.5m
xqd diode diode gnd gnd npn13G2 nx=2
rb diode base 5k
.ends next_stage
