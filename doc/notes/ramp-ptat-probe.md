# Ramp bench lost its PTAT probes

Splitting the bias cell into bias_loop and a wrapper, so that the stability bench can open the PTAT core and the vcm regulator, moved every inner node of the bias one level down. The ramp bench still saved xdut.xbias.ptat_hi and ptat_lo, which no longer existed, and its post script stopped with "no vector 'xdut.xbias.ptat_hi'", so the vce_limit and startup rows were not measured. The bench now probes xdut.xbias.xloops.ptat_hi and ptat_lo, as the rail's inner nodes are reached through xrail.xloop.

The failure comes from `signoff sim signoff/haute_quad.toml ramp --corner typical --at vdd=3.3 --at temp=27 --at tramp=1e-7,1e-5` of commit 3aa6b69 on 2026-12-22.
