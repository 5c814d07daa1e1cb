* 100 fF charged four times from vchain through an ideal switch
vchain vdd 0 1.2
vcharge charge 0 pulse(0 1 0.5n 10p 10p 1.5n 4n)
vdump dump 0 pulse(0 1 2.5n 10p 10p 1.5n 4n)
s1 vdd out charge 0 switch
s2 out 0 dump 0 switch
.model switch sw vt=0.5 vh=0 ron=1k roff=1e12
c1 out 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 10p 16.5n
wrdata capacitor.txt v(out) v(vdd) i(vchain)
.endc
.end
