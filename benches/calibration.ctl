* CALIBRATION SEARCH
* Five bits, both sections side by side, in one transient. The transient
* stops just before the falling edge after each strobe, where the sequencer
* samples dout, and the next trial code is set there with alter on the code
* sources, a tenth of a microsecond ahead of the sequencer's own edge.
* ngspice's d_cosim can't run a second analysis, so the search here repeats
* the sequencer's steps rather than running the sequencer. alter keeps the
* deck parsed once, so a mismatch sample keeps its draw.
let code_a = 0
let code_b = 0
let step = 16
let trial_a = 16
let trial_b = 16

* The code sources load at the mid code, so bit 4 carries the high level.
let high = @vtrim_a4[dc]

* KLU for the search alone. The reset after it restores the deck's own
* solver for the analyses that follow.
option klu

* DECISION TIMES
* read_first and bit_time come from the stimuli's parameters.
let read_time = read_first
let bit = 0
while bit < 4
  stop when time = $&read_time
  let read_time = read_time + bit_time
  let bit = bit + 1
end

* Steps of up to 250 ns are enough since the latch gave way to the static
* decision stage. The clock and control edges still set their own
* breakpoints.
tran 50n $&read_time 0 250n

while step >= 1
  let last = length(time) - 1
  let decision_a = v(dout_a)[$&last]
  let decision_b = v(dout_b)[$&last]
  let supply = v(vddd)[$&last]
  if decision_a > supply / 2
    let code_a = trial_a
  end
  if decision_b > supply / 2
    let code_b = trial_b
  end
  let step = step / 2

  * NEXT TRIAL CODE
  if step >= 1
    let trial_a = code_a + step
    let trial_b = code_b + step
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
    resume
  end
end

* The stops would also halt the deck's own transients.
delete all

* NORMAL OPERATION WITH THE CODES FOUND
alterparam trim_a = $&code_a
alterparam trim_b = $&code_b
alterparam cal = 0
reset
echo "code_a = $&code_a"
echo "code_b = $&code_b"
