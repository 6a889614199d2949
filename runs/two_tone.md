# Two-tone IMD3 at tt

Written by `make two_tone` (`bench/two_tone_record.py`) at commit 12f437b. The model bench (`signoff sim signoff/ikastack.toml model --corner tt`) finds the input for 4 dBm total output in the model and gives its IMD3; the transistor run (`signoff sim bench/two_tone.toml two_tone`) then drives the whole circuit, extracted core with the driver and bias as schematics, with two tones at 915.0 and 915.2 MHz at that input, and reads one 5 us period.

The run failed, so there are no figures:

    signoff sim bench/two_tone.toml two_tone --at tone_dbm=-21.6646 --corner tt -j 2 --out /work/main/build/two_tone/transistors exited with 1: ngspice: Error: Wrong format in line 'alterparam code=', measure  trim_reading_low  avg(TRIG) : no such vector as 'i(vvddpa)' and 1 more; see build/two_tone/transistors/spec/two_tone/tt_tone_dbm_-21.6646/run.log
Not a sign-off. Schematic of pa_bias, pa_driver; runs in build/two_tone/transistors/spec
