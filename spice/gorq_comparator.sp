.subckt gorq_comparator vdd vss clk inp inn q qb
xlatch vdd vss clk inp inn outp outn gorq_strongarm
xhold vdd vss outp outn q qb gorq_srlatch

* WIRE LOADS
cwinp inp vss 5f
cwinn inn vss 5f
cwoutp outp vss 3f
cwoutn outn vss 3f
cwclk clk vss 5f
.ends
