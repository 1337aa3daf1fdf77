| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 0.2 V control, 1 MHz | at least 20 | 24.05 | dB | ff_n40C_1v98 | 24.05 | 28.29 | met on the schematic |
| Model gain error where gain is above -10 dB | at most 1 | 0.5673 | dB | ss_n40C_1v62 | 0.4888 | 0.5673 | met on the schematic |
| Sequencer bench failures against its model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Time from the 30 to 200 mVpp step until the output stays within 2.5 dB of the target | at most 10 | 5.8 | us | ff_n40C_1v98 | 2.5 | 5.8 | met on the schematic |
| Trip amplitude of the high comparator | at least -0.5, at most 0.5 | -0.01435 | dB | ff_n40C_1v98 | -0.01435 | 0.02618 | met on the schematic |
