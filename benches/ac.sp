TheTrimLNA voltage gain, input pin to output, at the searched code
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.save v(vdd) v(rf_in) v(rf_out) v(xdut.decision)

.control

* search by the SAR rule on operating points, test high
alterparam testing=1
let found = 0
let step = 16
while step >= 1
  let trial = found + step
  alterparam code = $&trial
  reset
  op
  if v(xdut.decision) < v(vdd)/2
    let found = trial
  end
  let step = floor(step/2)
end
echo "code = $&found"

* measure with test low
alterparam testing=0
alterparam code = $&found
reset
ac lin 105 0.4g 3g
let gain_db = db(v(rf_out)/v(rf_in))
meas ac gain_min_db min gain_db
.endc
.end
