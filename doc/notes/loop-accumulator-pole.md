# Divide step missed once the model held the V-to-I pole

Once the model's plant carried the oscillator's V-to-I pole, the `loop` bench's `divide_step_error_pct` rose from 3.7 to 24.7% at ss and to 21.3% at tt, against 20%. The settling run's own deviation after the step moved by under 20 ps, so the transistor side had not changed.

The settling run's behavioural oscillator and divider took the control voltage with no lag, while the plant now passed it through the pole (4.2 MHz at ss). The two were no longer the same loop, and the comparison measured the pole, not the model's error.

The phase accumulator (`benches/behavioural/vcodiv.sp`) now follows vctrl through a first-order lag at the pole that the model bench measures at the corner (`fpole`). The sign-off run of commit 58c7296 gave 7.5, 2.8 and 3.3% for the divide step and 8.3, 8.3 and 9.4% for the phase step at tt, ss and ff. A pytest case checks the lag on a 0.1 V step at 4 and 12 MHz.
