* CALIBRATION SEARCH
* The codes are read from the sequencer's outputs once its search has ended,
* 120 us after enable. alterparam and reset keep the run's mismatch draw.
tran 50n 120u
meas tran supply find v(vddd) at=119.9u
let code_a = 0
let code_b = 0
let bit = 1
foreach index 0 1 2 3 4
  meas tran level_a find v(trim_a$index) at=119.9u
  meas tran level_b find v(trim_b$index) at=119.9u
  meas tran searching find v(cal_en) at=119.9u
  if level_a > supply / 2
    let code_a = code_a + bit
  end
  if level_b > supply / 2
    let code_b = code_b + bit
  end
  let bit = bit * 2
end
if searching > supply / 2
  echo "calibration: the search had not ended at 120 us"
  quit 1
end

* NORMAL OPERATION WITH THE CODES FOUND
alterparam trim_a = $&code_a
alterparam trim_b = $&code_b
alterparam cal = 0
reset
echo "code_a = $&code_a"
echo "code_b = $&code_b"
