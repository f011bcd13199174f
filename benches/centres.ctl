* PEAKS AND HALF-POWER POINTS
* Takes amp, gain_a and gain_b in dB from the ac plot in force. Each centre
* is the geometric mean of its half-power points, exact for a second-order
* band-pass and finer than the frequency grid.
meas ac peak_db max amp
meas ac peak_a_db max gain_a
meas ac peak_b_db max gain_b
let edge = peak_db - 3.0103
let edge_a = peak_a_db - 3.0103
let edge_b = peak_b_db - 3.0103
meas ac low when amp=edge rise=1
meas ac high when amp=edge fall=1
meas ac low_a when gain_a=edge_a rise=1
meas ac high_a when gain_a=edge_a fall=1
meas ac low_b when gain_b=edge_b rise=1
meas ac high_b when gain_b=edge_b fall=1
let f0_khz = sqrt(low * high) / 1e3
let f0_a_khz = sqrt(low_a * high_a) / 1e3
let f0_b_khz = sqrt(low_b * high_b) / 1e3
let q_a = sqrt(low_a * high_a) / (high_a - low_a)
let q_b = sqrt(low_b * high_b) / (high_b - low_b)
