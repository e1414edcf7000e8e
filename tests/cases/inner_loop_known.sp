* two-stage loop of known return ratio, broken between loop_out and loop_in, at two second-stage poles
* T(s) = gm1 r1 / (1 + s r1 c1) * gm2 rp / (1 + s rp c2), rp = r2 || rin
.param gm1=1m r1=100k c1=1.59155n gm2=1m r2=20k rin=20k
vregulated vout 0 1.2
vreserve vrb 0 1.2
vreference reference 0 1.2
g1 n1 0 loop_in reference {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 loop_out n1 0 {gm2}
r2 loop_out 0 {r2}
c2 loop_out 0 15.9155p
rin loop_in 0 {rin}
iofs 0 loop_in dc '1.2/rin'
vinject inject loop_out dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject loop_in 0
.control
compose seconds values 15.9155p 5.30516p
set appendwrite
let index = 0
while index < length(seconds)
  let second = seconds[index]
  alter c2 = $&second
  op
  write loop.raw v(vout) v(vrb) v(loop_out)
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 1 1g
  write loop.raw v(loop_out) v(inject) i(vinject) i(vsense)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 1 1g
  write loop.raw v(loop_out) v(inject) i(vinject) i(vsense)
  let index = index + 1
end
.endc
.end
