* Code search by the SAR rule on operating points with test high, left in "found".
* The circuit is reset at the code found with test low. A deck that sets
* search_vdd and search_temp searches at that supply and temperature instead of the
* corner's, with test driven to that supply, and the final reset returns to the corner.
* Decks read this file inside their .control block, which ngspice 45 accepts.
alterparam testing=1
let found = 0
let step = 16
while step >= 1
  let trial = found + step
  alterparam code = $&trial
  reset
  if $?search_vdd
    option temp=$search_temp
    alter vdd dc=$search_vdd
    alter vtest dc=$search_vdd
  end
  op
  if v(xdut.decision) < v(vdd)/2
    let found = trial
  end
  let step = floor(step/2)
end
echo "code = $&found"
alterparam testing=0
alterparam code = $&found
reset
