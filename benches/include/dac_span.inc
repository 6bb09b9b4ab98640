* DAC span: current from vfull (code 31) over that from vzero (code 0), after an op
if i(vzero) < 0 & i(vfull) < 0
  let span = i(vfull)/i(vzero)
  print span
else
  echo "dac_span: a DAC supply delivers no current"
end
