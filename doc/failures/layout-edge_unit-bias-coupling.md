# edge_unit layout: comparator output beside the bias track

On the first extraction of the drawn unit the bias_kick bench gave a step of 0.56 mV at tt, against 0.23 mV on the schematic and the 0.5 mV of the bias_step row. The extraction put 1.4 fF between IBIAS (the bias line) and pwm_b: comparator B's output track ran 1.8 um above the bias track for about 30 um in the channel under the comparators, so the falling edge of pwm_b at the first trip pulled the bias line down.

A ground track now runs between the two, tied to the XOR's ground lane. The coupling fell to 0.08 fF and the step to 0.31 mV at tt (0.27 to 0.34 mV at the four corners).
