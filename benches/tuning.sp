Errtank tuning curve, both bands, on a slow VTUNE ramp, and the noise at the tuning nodes

.include ../spice/errtank.spice
.include fixture.spice
.param band=0 vtune=0.2 ibias=100u tune_r=1m
VENIN enin 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* RAMP
* VTUNE holds at 0.2 V for 50 ns, rises to 1.6 V over 140 ns (50 mV in 5 ns, about 12 cycles)
* and holds for 25 ns. The pin is driven directly: the loop filter's 10 kOhm would lag the ramp,
* while the varactor gates (2.3 kOhm, under 1 pF) follow it within 2 ns.
save v(xvco.tp) v(xvco.tn) vtune
foreach band 0 1
  alterparam band=$band
  alterparam tune_r=1m
  reset
  alter @vtunesrc[pwl] = [ 0 0.2 50n 0.2 190n 1.6 215n 1.6 ]
  tran 4p 215n 0 4p
  let vd = v(xvco.tp) - v(xvco.tn)
  wrdata tuning_b{$band}.txt vd vtune
  destroy all
end

* NOISE AT 1 MHZ
* Density at VTUNE with the loop filter's 10 kOhm and 20 pF, at each varactor gate and at the C bias.
foreach band 0 1
  foreach tune 0.20 0.55 0.90 1.25 1.60
    alterparam band=$band
    alterparam tune_r=10k
    reset
    * the sign-off's KLU solver, which the ramps use, has no noise analysis
    option sparse
    alter @vtunesrc[pwl] = [ 0 $tune 1 $tune ]
    foreach node vtune xvco.xvar.ga1 xvco.xvar.gc1 xvco.xvar.ga2 xvco.xvar.gc2 xvco.xvar.bc
      noise v($node) vtunesrc lin 1 1meg 1meg
      wrdata noise_b{$band}_v{$tune}_{$node}.txt onoise_spectrum
      destroy all
    end
  end
end
.endc
.end
