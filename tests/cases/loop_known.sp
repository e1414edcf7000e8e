* two-stage loop of known return ratio, loaded on both sides of the break
* T(s) = gm1 r1 / (1 + s r1 c1) * gm2 rp / (1 + s rp c2), rp = r2 || rin
.param gm1=1m r1=100k c1=1.59155n gm2=1m r2=20k rin=20k c2=15.9155p
vreference reference 0 1.2
g1 n1 0 vfb reference {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 vout n1 0 {gm2}
r2 vout 0 {r2}
c2 vout 0 {c2}
rin vfb 0 {rin}
iofs 0 vfb dc '1.2/rin'
vinject inject vout dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject vfb 0
.control
set appendwrite
op
write stability.raw v(vout)
alter vinject ac = 1
alter iinject ac = 0
ac dec 20 1 1g
write stability.raw v(vout) v(inject) i(vinject) i(vsense)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 1g
write stability.raw v(vout) v(inject) i(vinject) i(vsense)
.endc
.end
