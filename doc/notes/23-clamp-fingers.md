# Clamp error on the extracted core

## Cause

The first extraction read clamp_p at -50.4 mV at ss, 1.71 V, -40 C with res and cap low, against -44.1 mV on the schematic and the project's own limit of 50 mV. The clamp devices are drawn as 5 um fingers (16 nmos and 32 pmos), and each finger is simulated with the model bin of a 5 um device, which is weaker at that corner than the bin of the single 80 um and 160 um devices of the schematic. vop is the weaker side because its clamp current flows with the nmos source at the output, where body effect lowers its drive.

## Fix

The clamp is 20 nmos fingers (100 um) and 40 pmos fingers (200 um), so the clamp keeps its strength on the drawn devices. clamp_p reads -44.3 mV and clamp_n 36.1 mV at that corner (extracted core, clamp bench).
