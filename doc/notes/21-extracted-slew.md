# Slew at slow_cold on the extracted core

## Cause

The first extraction of the drawn core read 95.7 V/us rising and 94.7 V/us falling at slow_cold (`signoff run` of signoff/cuediffdriver.toml, rows slew_rise and slew_fall), against 123 V/us on the schematic and the limit of 100. The boost gates sbp and sbn cross the centre of stage 1 to reach the push devices beside the opposite output, and with their wiring and the per-finger devices the boost engaged later and carried less current while the summing nodes were unbalanced.

## Fix

Each boost detector tail is three vbn units (30 uA) instead of two. The extracted core then reads 128.4 V/us rising and 129.4 V/us falling at slow_cold (`signoff sim ... slew --corner slow_cold`). A larger dead zone (5 uA) was tried as well, to release the boost faster after a step, and was dropped: slew fell to 108.7 V/us at slow_cold and settling improved by only 3 ns.
