gibfold encoder in d_cosim, ramp from code -4 to 67
* ---------------------------------------------------------------------------
* encoder_cosim.sp: encoder RTL running inside ngspice
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Clock, reset and comparator patterns
* ---------------------------------------------------------------------------

* Rising edge n at n x 10 ns. Every comparator pattern moves 2 ns after its
* rising edge and holds for the period, one code a cycle from code -4.
vclk   clk   0 pulse(0 1.8 0 0.1n 0.1n 4.9n 10n)
vrst   rst_n 0 pwl(0 0 12n 0 12.1n 1.8)
vhi    hi    0 pulse(0 1.8 442n 0.1n 0.1n 1u 2u)
vlo    lo    0 pulse(0 1.8 282n 0.1n 0.1n 1u 2u)

vc15   c15   0 pulse(1.8 0   52n 0.1n 0.1n 159.9n 320n)
vc14   c14   0 pulse(1.8 0   42n 0.1n 0.1n 159.9n 320n)
vc13   c13   0 pulse(1.8 0   32n 0.1n 0.1n 159.9n 320n)
vc12   c12   0 pulse(1.8 0   22n 0.1n 0.1n 159.9n 320n)
vc11   c11   0 pulse(1.8 0   12n 0.1n 0.1n 159.9n 320n)
vc10   c10   0 pulse(0 1.8  162n 0.1n 0.1n 159.9n 320n)
vc9    c9    0 pulse(0 1.8  152n 0.1n 0.1n 159.9n 320n)
vc8    c8    0 pulse(0 1.8  142n 0.1n 0.1n 159.9n 320n)
vc7    c7    0 pulse(0 1.8  132n 0.1n 0.1n 159.9n 320n)
vc6    c6    0 pulse(0 1.8  122n 0.1n 0.1n 159.9n 320n)
vc5    c5    0 pulse(0 1.8  112n 0.1n 0.1n 159.9n 320n)
vc4    c4    0 pulse(0 1.8  102n 0.1n 0.1n 159.9n 320n)
vc3    c3    0 pulse(0 1.8   92n 0.1n 0.1n 159.9n 320n)
vc2    c2    0 pulse(0 1.8   82n 0.1n 0.1n 159.9n 320n)
vc1    c1    0 pulse(0 1.8   72n 0.1n 0.1n 159.9n 320n)
vc0    c0    0 pulse(0 1.8   62n 0.1n 0.1n 159.9n 320n)

* ---------------------------------------------------------------------------
* Encoder
* ---------------------------------------------------------------------------

* Bridges and d_cosim default to 1 ns of delay. Set 10 ps everywhere so that
* the captures sit where the sources put them.
.model to_logic   adc_bridge in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* Icarus runs the compiled wrapper. ngspice lowers the case of this path, so
* it is kept relative and in lower case, and the deck runs from the root.
* ngspice hangs when the file is missing, so it must be built first. Icarus
* serves only the first analysis of a process, op included.
.model encoder d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/gibfold_encoder_cosim.vvp"]

abridge [clk rst_n hi lo c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+       [dclk drst dhi dlo d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_logic

aencoder [dclk drst dhi dlo d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+        [q5 q4 q3 q2 q1 q0] encoder

adac [q5 q4 q3 q2 q1 q0] [b5 b4 b3 b2 b1 b0] to_analog

bcode code 0 v = 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)

* ---------------------------------------------------------------------------
* Run and check
* ---------------------------------------------------------------------------

.control
set num_threads=1
save code
tran 0.1n 740n

* Samples on a 0.1 ns grid, so sample i is at i x 0.1 ns. The codes are
* read as vector elements because meas prints every result as a figure.
linearize code
let failures = 0
if code[50] ne 0
  let failures = failures + 1
  echo "reset: code" $&code[50] "expected 0"
end

* Cycle n (code n - 4) must appear 1 ns after rising edge n + 2. Cycle 0 is
* taken while reset is still asserted.
let n = 1
while n < 72
  let index = (n + 2) * 100 + 10
  let got = code[index]
  let expected = n - 4
  if expected < 0
    let expected = 0
  end
  if expected > 63
    let expected = 63
  end
  if abs(got - expected) > 0.01
    let failures = failures + 1
    echo "cycle $&n: code $&got, expected $&expected"
  end
  let n = n + 1
end

echo "encoder_cosim_cycles = 71"
echo "encoder_cosim_failures = $&failures"
quit
.endc

.end
