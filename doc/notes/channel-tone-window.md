# Channel tone gain withheld at ss_cold

The clean-clone sign-off at commit b2f8c8f failed the locked row `function` at ss_cold: the
channel bench withheld `tone_gain_db` because its 150 MHz tone was 4.24 dB below the 20 MHz
tone, outside the 1.8 to 4.2 dB window that guards against swapped trim bits. The channel had
calibrated to code 3 at about 142 MHz, inside the 138 to 162 MHz of the bandwidth row.

Cause: the window was set for the first drawn core's response, centred near 146 MHz. The
redrawn core calibrates lower at ss_cold, and on the calibrated AC responses of the three
corners of that run a bandwidth of 162 MHz gives a 1.9 dB drop at 150 MHz and one of 138 MHz
4.4 to 4.5 dB; the channel's transient tones read about 0.3 dB more than the AC response.

Fix: the window is 1.8 to 4.8 dB, the drop for the bandwidth row's own range on the present
response. One code below the floor gives about 5.7 dB and a swapped bit several codes more, so
the guard still catches what it was for. Tests take a 4.24 dB channel (printed), 1.9 dB
(printed), 5.7 dB and 1.0 dB (withheld). The sign-off at 8be5c94 printed the row at every
corner (-1.06 dB at ss_cold).
