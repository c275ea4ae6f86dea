bias supply-good flag on a 1 ms supply ramp carrying 1 MHz ripple

* a regulator's output: a 1 ms ramp to vdd, held 50 us, with 20 mV peak-to-peak of 1 MHz square
* ripple with 20 ns edges in series, through 10 Ohm of source impedance onto 100 pF of local
* decoupling (1 ns, so the edges stay 20 ns; without it, runs of a draft stopped on "timestep too small")
vramp ramp 0 pwl(0 0 1m {vdd} 1.05m {vdd})
vrip src ramp pulse(-10m 10m 0 20n 20n 480n 1u)
rsrc src vdd 10
cdec vdd 0 100p

* en tied to the supply, as in a power-up with en high
xbias vdd vref ib1 ib2 it1 it2 ok vdd 0 bias
vref vref 0 {vref}

* op-amp and trim DAC input diodes as loads, and ok into a flip-flop input
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 it1 it1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 it2 it2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload ok 0 5f

.control
set noaskquit
option method=gear
tran 50n 1.05m 0 50n
let n = length(time)

* ok high against half the local supply, ignoring the first 0.3 V where no logic works;
* every change of that state is an edge, however short
let high = (v(ok) gt 0.5 * v(vdd)) * (v(vdd) gt 0.3)
let before = high[0, n - 2]
let after = high[1, n - 1]
let rises = floor(mean(after * (1 - before)) * (n - 1) + 0.5)
let falls = floor(mean(before * (1 - after)) * (n - 1) + 0.5)
if high[n - 1] = 0
  echo "error: ok is low at the end of the ramp"
  quit 1
end
* level of the ramp, ripple left out, when ok first rose
let ok_ramp = vecmin(high * v(ramp) + (1 - high) * 10)

echo "ok_rises = $&rises"
echo "ok_falls = $&falls"
echo "ok_ramp_v = $&ok_ramp"
.endc

.end
