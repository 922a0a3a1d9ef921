sawrx_bias transient kick into BN and BP
.include ../spice/sawrx_pdlvl.spice
.include ../spice/sawrx_bias.spice

* SUPPLIES
vio vddio 0 {vddio}
vd vdd 0 {vdd}
vsu vsu vddio 0
vpd pd 0 0

xlevel pd pdh pdhb vddio vdd 0 sawrx_pdlvl
xbias pdh pdhb bp bpc bn bnc vsu src2 vddio 0 sawrx_bias
xbias_well src2 0 ddnwpsub w=4.36u l=47.96u

* TAIL COPY
xtail tailm bp vddio vddio sg13_hv_pmos w=20u l=0.5u ng=2
xtailc taild bpc tailm vddio sg13_hv_pmos w=20u l=0.5u ng=2
vtail taild 0 0

* KICKS
* The loop's dynamics are read from a transient, because the loopgain bench's
* AC return ratio holds at DC only. Above a few MHz the copy's own gate and
* drain capacitances carry current that the loop never sees, so 1 - 1/returned
* stops being the loop gain and reads above 1 near 1 GHz.
* 20 uA for 1 ns, half a branch current: into BN at 10 ns, out of BP at 60 ns.
ikickn 0 bn pulse(0 20u 10n 50p 50p 1n 1)
ikickp bp 0 pulse(0 20u 60n 50p 50p 1n 1)

.nodeset v(bp)={vddio-0.9} v(bpc)={vddio-1.5} v(bn)=0.8 v(bnc)=1.25
.tran 20p 110n 0 0.2n
.save i(vtail)

* SETTLING AND RINGING
* Settling is read 20 ns after each kick ends. Ringing is the swing to the
* far side of the resting current, as a share of the peak deviation.
.meas tran rest avg i(vtail) from=5n to=9.9n
.meas tran peak_n max i(vtail) from=10n to=30n
.meas tran low_n min i(vtail) from=12n to=59n
.meas tran late_n find i(vtail) at=31n
.meas tran peak_p max i(vtail) from=60n to=80n
.meas tran low_p min i(vtail) from=62n to=109n
.meas tran late_p find i(vtail) at=81n
.meas tran rest_ua param='rest*1e6'
.meas tran deviation_pct param='max(peak_n, peak_p)/rest*100 - 100'
.meas tran settle_pct param='max(abs(late_n - rest), abs(late_p - rest))/rest*100'
.meas tran ring_pct param='max(max(rest - low_n, 0)/(peak_n - rest), max(rest - low_p, 0)/(peak_p - rest))*100'
.end
