* Noise figure of a 50-ohm source vrf into rf_out, over 0.4 to 3 GHz and at 1 GHz
* source resistor rrf at 290 K
* ngspice 45 gives a resistor written with temp= the noise of temp + 300.15 K, at any circuit
* temperature, so rrf is held at 290 K by a dtemp taken from an operating point instead.
op
let source_offset = 16.85-@rrf[temp]
alter rrf dtemp = source_offset

* 0.4 to 3 GHz in 200 MHz steps, so that 1 GHz is the fourth point
noise v(rf_out) vrf lin 14 0.4g 3g

* a sweep leaves its totals plot current, with the spectra in the plot before it
setplot previous
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_curve_db = 10*log10(factor)

* A dead path gives -inf or nan, which fails every comparison below, so no figure is printed.
let nf_point = nf_curve_db[3]
if abs(frequency[3]/1e9-1) < 1e-9 & nf_point >= 0 & nf_point-nf_point = 0
  let nf_db = nf_point
  print nf_db
else
  echo "noise: no finite noise figure at 1 GHz"
end
