* CALIBRATION SEARCH
* Five bits, both sections side by side, one transient a decision. A high
* dout keeps the bit. dout is read just before the falling edge after the
* strobe, where the sequencer samples it. alterparam and reset keep the run's
* mismatch draw. ngspice's d_cosim can't run a second analysis, so the search
* here repeats the sequencer's steps rather than running the sequencer.
* KLU is set after each reset, so the analyses after the search keep the
* deck's own solver.
let code_a = 0
let code_b = 0
let step = 16
while step >= 1
  let trial_a = code_a + step
  let trial_b = code_b + step
  alterparam trim_a = $&trial_a
  alterparam trim_b = $&trial_b
  reset
  option klu
  tran 50n 27.5u
  meas tran decision_a find v(dout_a) at=27.4u
  meas tran decision_b find v(dout_b) at=27.4u
  meas tran supply find v(vddd) at=27.4u
  if decision_a > supply / 2
    let code_a = trial_a
  end
  if decision_b > supply / 2
    let code_b = trial_b
  end
  let step = step / 2
end

* NORMAL OPERATION WITH THE CODES FOUND
alterparam trim_a = $&code_a
alterparam trim_b = $&code_b
alterparam cal = 0
reset
echo "code_a = $&code_a"
echo "code_b = $&code_b"
