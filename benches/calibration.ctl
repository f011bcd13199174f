* CALIBRATION SEARCH
* Five bits, both sections side by side, one transient a decision. A high
* dout keeps the bit. dout is read just before the falling edge after the
* strobe, where the sequencer samples it. ngspice's d_cosim can't run a
* second analysis, so the search here repeats the sequencer's steps rather
* than running the sequencer.
* Each trial code is set with alter on the code sources, so the deck is
* parsed once for the whole search and a mismatch sample keeps its draw.
* Every transient still starts from the power-down operating point with the
* code under test.
let code_a = 0
let code_b = 0
let step = 16

* The code sources load at the mid code, so bit 4 carries the high level.
let high = @vtrim_a4[dc]

* KLU for the search alone. The reset after it restores the deck's own
* solver for the analyses that follow.
option klu

while step >= 1
  let trial_a = code_a + step
  let trial_b = code_b + step

  * TRIAL CODE
  let bit = 0
  let weight = 1
  while bit < 5
    let level_a = high * (floor(trial_a / weight) - 2 * floor(trial_a / (2 * weight)))
    let level_b = high * (floor(trial_b / weight) - 2 * floor(trial_b / (2 * weight)))
    alter vtrim_a$&bit dc = $&level_a
    alter vtrim_b$&bit dc = $&level_b
    let bit = bit + 1
    let weight = weight * 2
  end

  * DECISION
  * Steps of up to 250 ns are enough since the latch gave way to the
  * static decision stage. The clock and control edges still set their own
  * breakpoints.
  tran 50n 27.5u 0 250n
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
