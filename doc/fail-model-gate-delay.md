# Model detector zero point 0.9 ps early

With the model comparison paired with the divider's own edge (`fail-model-agreement-pairing.md`), the noise-free model at tt settled with its error near −0.7 ps, and its decisions flipped between −1.0 and −0.4 ps of skew instead of at zero. The events of the detector in that run showed the sense flop's data 0.90 ps later than the deck's placement of its zero point allows.

The deck's gates were given 0.1 ps delays, and XSPICE raises any digital delay under 1 ps to 1 ps with only a warning in the log ("Value 1e-13 below limit 1e-12"). The compare gate in the data path therefore added 1 ps where the sample delay counted 0.1 ps.

The gates now take 1 ps, the least that XSPICE keeps. The deck's parameters are refused when a digital delay is under 1 ps, and a log that holds the warning fails the run.
