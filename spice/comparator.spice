.subckt comparator inp inn clk en q qb t4 t3 t2 t1 t0 ib vdda vssa
Xpreamp inp inn outp outn ib vdda vssa preamp
Xtrim outp outn t4 t3 t2 t1 t0 ib vdda vssa trim
Xlatch outp outn clk en q qb vdda vssa latch
.ends comparator
