* sawrx VREF kick at the receiver pin for IN edges of VREF -/+ 200 mV
.include fixture.sp
.include single_ended.sp

.param vref=1.0
.param low={vref-0.2} high={vref+0.2}
vdata data_source 0 pwl(0 {low} 10n {low} 10.1n {high} 20n {high} 20.1n {low})
vpd pd_source 0 0
vclk clk_source 0 0

* VREF is the pad's core side, the receiver's own pin, and VREF_HOLD the
* pair's gate behind the filter. Each kick is taken against the level just
* before its edge, in either direction.
.tran 10p 30n
.save v(VREF) v(xdut.xpreamp.gate)
.meas tran rest_rise find v(VREF) at=9.9n
.meas tran high_rise max v(VREF) from=9.9n to=19.9n
.meas tran low_rise min v(VREF) from=9.9n to=19.9n
.meas tran rest_fall find v(VREF) at=19.9n
.meas tran high_fall max v(VREF) from=19.9n to=30n
.meas tran low_fall min v(VREF) from=19.9n to=30n
.meas tran kick_rise_mv param='max(high_rise - rest_rise, rest_rise - low_rise)*1e3'
.meas tran kick_fall_mv param='max(high_fall - rest_fall, rest_fall - low_fall)*1e3'
.meas tran kick_mv param='max(kick_rise_mv, kick_fall_mv)'

.meas tran gate_rest_rise find v(xdut.xpreamp.gate) at=9.9n
.meas tran gate_high_rise max v(xdut.xpreamp.gate) from=9.9n to=19.9n
.meas tran gate_low_rise min v(xdut.xpreamp.gate) from=9.9n to=19.9n
.meas tran gate_rest_fall find v(xdut.xpreamp.gate) at=19.9n
.meas tran gate_high_fall max v(xdut.xpreamp.gate) from=19.9n to=30n
.meas tran gate_low_fall min v(xdut.xpreamp.gate) from=19.9n to=30n
.meas tran gate_rise_mv param='max(gate_high_rise - gate_rest_rise, gate_rest_rise - gate_low_rise)*1e3'
.meas tran gate_fall_mv param='max(gate_high_fall - gate_rest_fall, gate_rest_fall - gate_low_fall)*1e3'
.meas tran gate_kick_mv param='max(gate_rise_mv, gate_fall_mv)'
.end
