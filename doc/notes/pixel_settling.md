# Column line settling in the bench pixel

The first bench pixel drew 5 uA of column load. A transfer run of the pixel alone (2 kohm and 2 pF of line, tt) left the column 420 uV, about 2 LSB, from its final level 300 ns after the transfer pulse, which is close to when the signal conversion begins. The source follower's transconductance at 5 uA sets a time constant of about 40 ns with the line capacitance. The load is now 8 uA, which leaves 160 uV at the same instant and about 45 uV of slow drift over the following 60 ns. The bench takes the ideal code from the column's settled levels at the ends of the two conversion windows, so the drift that remains is counted as error.

A whole-column run at tt then read 706 for an ideal of 725.9. The floating diffusion of the bench pixel drifted by about 1 mV/us, because the junction leakage of its thick-oxide devices (a few pA) discharged only 2 fF, so the column kept falling between the signal crossing and the end of the window where the ideal is taken. The floating diffusion and the photodiode are now 40 fF each, which leaves a drift of about 0.08 mV/us on col.
