* arbiter.sp  fev_arb_1 arrival bias by bisection

.param step_ps = 1
.csparam step_ps = {step_ps}
.csparam supply  = {vdd}

* At a 1 ps step and reltol 1e-5 the bias does not move when the step is
* halved.
.options reltol=1e-5

vpwr vpwr 0 {vdd}

* B launches at 0.1 ns and T at 0.1 ns + d. The launch lies this close to
* the start because alter takes its times as six-digit text, and a time of
* 0.1 ns keeps d to 1 fs.
vlaunch_b launch_b 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
vlaunch_t launch_t 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)

xdriver_t  launch_t t 0 vpwr fev_inv_2
xdriver_b  launch_b b 0 vpwr fev_inv_2
xdut       t b q qn 0 vpwr fev_arb_1
xload_q    q load_q 0 vpwr fev_inv_2
xload_qn   qn load_qn 0 vpwr fev_inv_2

*------------------------------------------------------------------------------
* Bisection
*------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
save q qn

* Loop state lives in a plot of its own, because each run is destroyed.
setplot new
set state = $curplot
let step = step_ps * 1e-12
let stop = 4e-9

* d = t(T) - t(B): Q = 1 below the balance point, Q = 0 above it.
let d_below = -50e-12
let d_above = 50e-12
let trial   = 0
let bad     = 0

while (d_above - d_below gt 0.01e-12) and (bad eq 0)
    if trial eq 0
        let d = d_below
    else
        if trial eq 1
            let d = d_above
        else
            let d = (d_below + d_above) * 0.5
        end
    end
    let t_start = 0.1e-9 + d
    let t_end   = t_start + 0.1e-9
    alter @vlaunch_t[pwl] = [ 0 $&supply $&t_start $&supply $&t_end 0 ]
    tran $&step $&stop

    * Decision from the final levels
    let q_final  = v(q)[length(v(q)) - 1]
    let qn_final = v(qn)[length(v(qn)) - 1]
    set run = $curplot
    setplot $state
    let q_end  = {$run}.q_final
    let qn_end = {$run}.qn_final
    destroy $run
    let q_set = q_end gt qn_end

    if abs(q_end - qn_end) lt supply * 0.5
        let bad = 1
        echo "arbiter: d of $&d s leaves Q and QN unresolved at the end of the run"
    else
        if trial lt 2
            if q_set ne (trial eq 0)
                let bad = 1
                echo "arbiter: d from -50 to 50 ps does not bracket a change of Q"
            end
        else
            if q_set
                let d_below = d
            else
                let d_above = d
            end
        end
    end
    echo "arbiter: trial $&trial at d $&d s ends with Q $&q_end V and QN $&qn_end V"
    let trial = trial + 1
end

if bad eq 0
    let bias     = (d_below + d_above) * 0.5e12
    let bias_abs = abs(bias)
    echo "fev_arb_1_bias_ps = $&bias"
    echo "fev_arb_1_bias_abs_ps = $&bias_abs"
    echo "fev_arb_1_bias_step_ps = $&step_ps"
end
.endc

.end
