* sawrx input capacitance of IN, INB and VREF at the macro's pins in each mode, and the DC current into VREF
.include ../spice/sawrx.spice
.include ../spice/sawrx_preamp.spice

.param vref=1.0
vio VDDIO 0 {vddio}
vcore VDD 0 {vdd}
vpd PD 0 0
vdiff DIFF 0 0
vhys1 HYS1 0 0
vhys0 HYS0 0 0

* PINS
* Each pin has its own source, so its current is the pin's own. IN rests
* 100 mV above INB and VREF, so OUT is high in both modes.
vpin_in IN 0 dc {vref+0.1} ac 0
vpin_inb INB 0 dc {vref} ac 0
vpin_vref VREF 0 dc {vref} ac 0
xdut IN INB VREF PD DIFF HYS1 HYS0 OUT VDDIO VDD 0 sawrx
xcapture Q 0 OUT VDD VDD 0 sg13g2_dfrbpq_1

* The AC point is 1 MHz, where VREF's filter (0.5 kohm, 9.6 pF) reads 0.1 % low.
.control
let supply = @vcore[dc]
let frequency = 1e6
let leak = vector(2)*0
foreach diff 0 1
  if $diff = 0
    set mode = single
  else
    set mode = differential
  end
  let level = $diff*supply
  alter vdiff dc = $&level
  op
  let vref_ua = -i(vpin_vref)*1e6
  let const.leak[$diff] = abs(vref_ua)
  echo "vref_ua_$mode = $&vref_ua"

  foreach pin in inb vref
    alter @vpin_in[acmag] = 0
    alter @vpin_inb[acmag] = 0
    alter @vpin_vref[acmag] = 0
    alter vpin_$pin acmag = 1
    ac lin 1 $&frequency $&frequency
    let cap_ff = -imag(i(vpin_$pin))/(2*pi*frequency)*1e15
    echo "{$pin}_ff_$mode = $&cap_ff"
  end
end
setplot const
let vref_leak_ua = vecmax(leak)
echo "vref_leak_ua = $&vref_leak_ua"
.endc
.end
