* phase: response over weights at 5 and 20 MHz
* ----------------------------------------------------------------------------------------------
* phase.sp: AC response at each weight
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/op_guess.inc
* weight and enable at each operating point, for the drivers' guesses
.param w0={wt} en0=1
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2 wt=1 all_weights=0
.csparam all_weights={all_weights}
.option method=gear reltol=1e-4

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 dc {wt}
Vinp inp_s vcm_s dc 0 ac 0.5
Vinn inn_s vcm_s dc 0 ac -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* One AC a weight, each from its own operating point, 1 to 40 MHz in 1 MHz steps. Every weight
* appends its rows to phase.dat, and scripts/measure.py phase takes the figures from it. All plots
* are destroyed after each weight, so that an AC that fails leaves no earlier result to be read as
* its own.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0

* weights: all 511, or the CI subset (0, the powers of two, the patterns that lag most at 5 and
* 20 MHz in the full sweep, and the MSB carry), each magnitude at both signs
if all_weights > 0.5
  let weights = vector(511) - 255
else
  compose weights values 0 1 (-1) 2 (-2) 4 (-4) 8 (-8) 16 (-16) 32 (-32) 64 (-64) 128 (-128) 127
+ (-127) 255 (-255) 85 (-85) 170 (-170) 213 (-213) 247 (-247) 235 (-235) 63 (-63) 191 (-191) 129
+ (-129) 21 (-21) 165 (-165)
end
echo $&weights > phase_weights.txt

set wr_singlescale
set wr_vecnames
let count = length(weights)
let k = 0
while k < count
  let wt = weights[k]
  alterparam wt = $&wt
  reset
  save v(outp) v(outn) v(inp) v(inn)
  ac lin 40 1meg 40meg
  let out_re = real(v(outp) - v(outn))
  let out_im = imag(v(outp) - v(outn))
  let in_re = real(v(inp) - v(inn))
  let in_im = imag(v(inp) - v(inn))
  let w = out_re*0 + wt
  wrdata phase.dat w out_re out_im in_re in_im
  unset wr_vecnames
  set appendwrite
  destroy all
  let k = k + 1
end
echo "phase_weights_run = $&k"
.endc
.end
