TheTrimLNA trim sensing settling after a code step and after test rises
.include $ROOT/benches/include/lna.inc

* Every run starts from an operating point at code with test at testing, then
* steps the code to code_to and test high at t_step. The clock is held low and the
* flip-flop in reset, so the comparator decision is read where the flip-flop samples it.
.param code=16 code_to=16 testing=1 t_step=100n
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index+1))}

vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

* tester lines through 1 kohm, 1 ns edges as the logic's output bridge gives
vtest test_source 0 pwl(0 {testing*vdd} {t_step} {testing*vdd} {t_step+1n} {vdd})
rtest test_source test 1k
vclk clk_source 0 0
rclk clk_source clk 1k
vrst rst_source 0 0
rrst rst_source rst_n 1k

* code lines into the top cell's kit buffers
vcode0 code0_source 0 pwl(0 {bit(code,0)*vdd} {t_step} {bit(code,0)*vdd} {t_step+1n} {bit(code_to,0)*vdd})
rcode0 code0_source code0 1k
vcode1 code1_source 0 pwl(0 {bit(code,1)*vdd} {t_step} {bit(code,1)*vdd} {t_step+1n} {bit(code_to,1)*vdd})
rcode1 code1_source code1 1k
vcode2 code2_source 0 pwl(0 {bit(code,2)*vdd} {t_step} {bit(code,2)*vdd} {t_step+1n} {bit(code_to,2)*vdd})
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 {bit(code,3)*vdd} {t_step} {bit(code,3)*vdd} {t_step+1n} {bit(code_to,3)*vdd})
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 {bit(code,4)*vdd} {t_step} {bit(code,4)*vdd} {t_step+1n} {bit(code_to,4)*vdd})
rcode4 code4_source code4 1k

.save v(xdut.vr3) v(xdut.vr4) v(xdut.decision) v(vdd) v(xdut.xcomparator.stage1) v(xdut.xcomparator.mirror)

.control
* scalars live in the constant plot, so they are set before the first analysis
let found = 0
let below = 0
let above = 0
let difference_below = 0
let difference_above = 0
let stage_below = 0
let stage_above = 0
let overdrive_below = 0
let overdrive_above = 0
let overdrive = 0
let lsb_mv = 0
let tolerance = 0
let resolution = 0.5
let resolution_fine = 0.25
let t_step = 100e-9
let span = 0
let settle_code = 0
let settle_code_fine = 0
let t_settled_fine = 0
let settle_start = 0
let settle_start_disabled = 0
let failed = 0
let kind = 0
let from = 0
let to = 0
let expected_high = 0
let t_decision = 0
let t_replica = 0
let t_settled = 0
let t_settled_ns = 0
let t_decision_ns = 0
let t_replica_ns = 0
let run = 0
let runs = 10
let kinds = vector(10)
let froms = vector(10)
let tos = vector(10)

.include $ROOT/benches/include/search.inc

* replica difference and comparator first stage at the two codes beside the trip point
let below = found
let above = found + 1
if found = 31
  let below = 30
  let above = 31
end
alterparam testing=1
alterparam enable=1
alterparam code = $&below
alterparam code_to = $&below
reset
op
let difference_below = v(xdut.vr3) - v(xdut.vr4)
let stage_below = v(xdut.xcomparator.stage1) - v(xdut.xcomparator.mirror)
alterparam code = $&above
alterparam code_to = $&above
reset
op
let difference_above = v(xdut.vr3) - v(xdut.vr4)
let stage_above = v(xdut.xcomparator.stage1) - v(xdut.xcomparator.mirror)
let lsb_mv = 1000*abs(difference_above - difference_below)
let tolerance = resolution_fine*abs(difference_above - difference_below)

* The first stage is linear over one LSB, so its two values place the trip point
* between the codes. The gain stage's own offset moves the trip a little off a
* balanced first stage, so a trip point within that offset of a code reads as
* that code's, with no overdrive.
let overdrive_below = abs(stage_below)/(abs(stage_below) + abs(stage_above) + 1e-12)
let overdrive_above = 1 - overdrive_below
echo "trip_code = $&found"
echo "lsb_mv = $&lsb_mv"
echo "overdrive_below_lsb = $&overdrive_below"
echo "overdrive_above_lsb = $&overdrive_above"
if lsb_mv lt 0.1
  echo "settle: no step in the replica difference between codes $&below and $&above"
  let failed = 1
end

* runs: 0 test rises at a fixed code, 1 code step with test high, 2 test rises with en_pf low
* test rises at the codes beside the trip point
let kinds[0] = 0
let froms[0] = below
let tos[0] = below
let kinds[1] = 0
let froms[1] = above
let tos[1] = above
let kinds[2] = 2
let froms[2] = below
let tos[2] = below
let kinds[3] = 2
let froms[3] = above
let tos[3] = above

* MSB trial after a code loaded at either end of the range
let kinds[4] = 1
let froms[4] = 0
let tos[4] = 16
let kinds[5] = 1
let froms[5] = 31
let tos[5] = 16

* a bit 3 trial's step, landing beside the trip point from the other side
let kinds[6] = 1
let froms[6] = below + 8
if below gt 23
  let froms[6] = 31
end
let tos[6] = below
let kinds[7] = 1
let froms[7] = above - 8
if above lt 8
  let froms[7] = 0
end
let tos[7] = above

* one LSB across the trip point either way
let kinds[8] = 1
let froms[8] = below
let tos[8] = above
let kinds[9] = 1
let froms[9] = above
let tos[9] = below

* A run is settled once the replica difference stays within a quarter of the trip
* point's LSB of its final value and the decision has crossed mid-supply for the last
* time, both counted from t_step. A code less than half an LSB from the trip point may
* be decided either way, since either outcome ends within 1.5 LSB of it, so its
* decision is printed but not counted. settle_code_fine_ns counts decisions down to a
* quarter LSB. A run that ends on a wrong decision it must make, or is still moving in
* its last 400 ns, gives no figure.
while run < runs
  let kind = kinds[run]
  let from = froms[run]
  let to = tos[run]
  alterparam code = $&from
  alterparam code_to = $&to
  alterparam testing=1
  alterparam enable=1
  let span = 1.5e-6
  if kind = 0
    alterparam testing=0
    let span = 2.5e-6
  end
  if kind = 2
    alterparam testing=0
    alterparam enable=0
    let span = 2.5e-6
  end
  reset
  tran 1n $&span 0 2n

  let window = time gt t_step
  let high = v(xdut.decision) gt v(vdd)/2
  let last = length(time) - 1
  let expected_high = to gt below
  let overdrive = overdrive_below + below - to
  if expected_high
    let overdrive = overdrive_above + to - above
  end
  let wrong = window * (high ne expected_high)
  let t_decision = vecmax(time*wrong) - t_step
  let difference = v(xdut.vr3) - v(xdut.vr4)
  let moving = window * (abs(difference - difference[$&last]) gt tolerance)
  let t_replica = vecmax(time*moving) - t_step
  if t_decision lt 0
    let t_decision = 0
  end
  if t_replica lt 0
    let t_replica = 0
  end
  let t_settled = t_replica
  if overdrive ge resolution and t_decision gt t_settled
    let t_settled = t_decision
  end
  let t_settled_fine = t_replica
  if overdrive ge resolution_fine and t_decision gt t_settled_fine
    let t_settled_fine = t_decision
  end
  let t_settled_ns = 1e9*t_settled
  let t_decision_ns = 1e9*t_decision
  let t_replica_ns = 1e9*t_replica
  echo "run $&run kind $&kind code $&from to $&to, overdrive $&overdrive LSB: decision $&t_decision_ns ns, replicas $&t_replica_ns ns"
  if overdrive ge resolution and high[$&last] ne expected_high
    echo "settle: run $&run ends on the wrong decision"
    let failed = 1
  end
  if t_settled gt span - t_step - 400e-9
    echo "settle: run $&run is still moving at its end"
    let failed = 1
  end
  if kind = 1 and t_settled gt settle_code
    let settle_code = t_settled
  end
  if kind = 1 and t_settled_fine gt settle_code_fine
    let settle_code_fine = t_settled_fine
  end
  if kind = 0 and t_settled gt settle_start
    let settle_start = t_settled
  end
  if kind = 2 and t_settled gt settle_start_disabled
    let settle_start_disabled = t_settled
  end
  let run = run + 1
end

let settle_code_ns = 1e9*settle_code
let settle_code_fine_ns = 1e9*settle_code_fine
let settle_start_ns = 1e9*settle_start
let settle_start_disabled_ns = 1e9*settle_start_disabled
if failed = 0
  echo "settle_code_ns = $&settle_code_ns"
  echo "settle_code_fine_ns = $&settle_code_fine_ns"
  echo "settle_start_ns = $&settle_start_ns"
  echo "settle_start_disabled_ns = $&settle_start_disabled_ns"
end
.endc
.end
