# pll_ctrl: slow-fraction training on the shift raised the spur at ss

## What was seen

In the whole sign-off run of `bash .ci/run` on commit 2cd35a7 the model's spur at 25 + 1/64 at ss read −33.63 dBc against −50.2 dBc before, 1.6 dB inside the specification's −32 dBc, and −35.55 dBc at 20 + 1/64. The spur runs' traces showed `g` trained on the shift to 184 codes by the end of the LMS gears, and then falling in track by about 0.3 codes every 100 cycles, to 173 codes at the end of the run. tt and ff read −40.8 and −48.4 dBc.

## Cause

The training shift measures the DTC's mean step over the codes from d to d + g, while the residue at a wrap uses the codes from 0 to g. The worst mismatch seed's DTC curve at ss differs between those ranges by 6 % or more, so `g` trained on the shift left a residue error at every wrap, a tone at 1/64. The wrap updates in track, with a step of `mu` = 32 and weights of ±¼, needed some 4,000 cycles to pull `g` to the wrap's value, longer than the spur run allows. The logic bench's DTC is linear, so its cases could not show this.

## Fix

At slow fractions the shift trains only in the first LMS gear, which removes a preset error of up to 85 %, and the wrap updates take the later gears (512 down to 64) and track. Near an integer, where the wraps carry no information, the shift trains until `g` is trained, as before. `make model CORNER=ss` on the change read −54.60 and −45.27 dBc at 20 and 25 + 1/64, with `g` at 172.4 codes and its drift 1.6 % over the spur window, and the lock figures unchanged (15.32 and 14.76 µs).
