# A comparison in a `let` line wrote a file

In an ngspice `.control` block, `let state = chp > vh` does not compare: the front end takes `>` as output
redirection, assigns `chp` and writes a file named `vh` into the run folder. The count bench's first chopper-state
figure read -2e-6 instead of 0 or 1.

Fix: states are computed arithmetically (`floor(chp / vdd + 0.5)`), and comparisons stay in `if` and `while` lines,
where ngspice parses them as expressions.
