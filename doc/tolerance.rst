Current tolerance
=================

The benches run with ``reltol=1e-4 abstol=1e-13 method=gear`` (``[spice]`` in
``signoff/fusedlowpass.toml``). The macro's branch currents are nanoamps and its signal
currents picoamps, so ngspice's default abstol of 1 pA was checked by tightening it until no
figure of the ac, noise, thd, power and wakeup benches at tt moved by more than 1 %.

The table holds the figures of ``tools/tolerance_study.py`` (``make tolerance``), read from the
logs of its runs on the schematic at tt. The largest move is against the 1e-14 row.

============  =========  ==================  ===========  ===============  =========  ==============
abstol (A)    cutoff_hz  output_noise_uvrms  thd_percent  active_power_nw  wakeup_ms  largest move %
============  =========  ==================  ===========  ===============  =========  ==============
1e-12         97.945     18.697              0.32732      256.771          2.9763     0.19
1e-13         97.945     18.697              0.32738      256.770          2.9765     0.18
1e-14         97.944     18.697              0.32683      256.757          2.9819     0
============  =========  ==================  ===========  ===============  =========  ==============

Every figure is within 0.2 % from 1e-12 on, so 1e-13 is set, one step tighter than the first
value that meets the 1 % rule. The cost grows fast below it: the thd run took 18 s of analysis
time at 1e-12, 40 s at 1e-13 and 1311 s at 1e-14. A fourth row at 1e-15 was started and stopped
after its thd run had not finished in 19 minutes, and the script now stops at 1e-14.
