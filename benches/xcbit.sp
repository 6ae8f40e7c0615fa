* xcbit.sp  fev_xcbit_1 equalise and release

xdut en q qn 0 vpwr fev_xcbit_1
vpwr vpwr 0 {vdd}

* Released twice, with a 1 uA nudge on A for the first release and on B
* for the second, so that each way of resolving is seen on its own.
ven en 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0)
ia 0 xdut.a pwl(0 0 4n 0 4.1n 1u 8n 1u 8.1n 0)
ib 0 xdut.b pwl(0 0 24n 0 24.1n 1u 28n 1u 28.1n 0)
cq q 0 10f
cqn qn 0 10f

.tran 5p 35n

.control
run
meas tran q_equalised   find v(q)  at=24.9n
meas tran qn_equalised  find v(qn) at=24.9n
meas tran q_first       find v(q)  at=14.9n
meas tran qn_first      find v(qn) at=14.9n
meas tran q_second      find v(q)  at=34.9n
meas tran qn_second     find v(qn) at=34.9n
meas tran resolve_first  trig v(en) val=1.5 fall=1 targ v(q)  val=1.5 fall=1
meas tran resolve_second trig v(en) val=1.5 fall=2 targ v(qn) val=1.5 fall=1
let vdd_now = v(vpwr)[0]
let equalised_frac = min(q_equalised, qn_equalised) / vdd_now
let split_first_frac = (qn_first - q_first) / vdd_now
let split_second_frac = (q_second - qn_second) / vdd_now
let resolve_ns = max(resolve_first, resolve_second) * 1e9
echo "equalised_frac = $&equalised_frac"
echo "split_first_frac = $&split_first_frac"
echo "split_second_frac = $&split_second_frac"
echo "resolve_ns = $&resolve_ns"
.endc

.end
