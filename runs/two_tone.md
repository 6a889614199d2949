# Two-tone IMD3 at tt

Written by `make two_tone` (`bench/two_tone_record.py`) at commit d6f2bfa. The model bench (`signoff sim signoff/ikastack.toml model --corner tt`) finds the input for 4 dBm total output in the model and gives its IMD3; the transistor run (`signoff sim bench/two_tone.toml two_tone`) then drives the whole circuit, extracted core with the driver and bias as schematics, with two tones at 915.0 and 915.2 MHz at that input, and reads one 5 us period.

| Figure | Model | Transistors |
|---|---|---|
| Total output power | 4.00 dBm | 4.00 dBm |
| Total input power | -18.65 dBm | -18.66 dBm |
| IMD3, worse product | -39.98 dBc | -38.09 dBc |
| IMD3, lower and upper product | both equal | -40.88 and -38.09 dBc |
| IMD3 read from a window 0.5 us earlier | | -38.09 dBc |

The transistors read +1.89 dB against the model, within 2 dB of each other. The memoryless model gives both products the same level.
