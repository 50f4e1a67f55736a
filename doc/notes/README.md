# Design notes

Each note records one design failure met while the circuit was built and drawn, with its cause and its fix. Every figure comes from an ngspice simulation (a `signoff sim` or `signoff run` of the named bench, or a development deck of the same circuit) at the corner named, or at tt where none is named. Notes 01 to 20 are from the schematic. Notes 21 to 31 are from the extracted layout of the core, with bias and fbnet on their schematics, unless a figure says schematic or a deck holds the routed sequencer alone. Note 25 quotes the model, from Icarus runs of the model bench, and note 30 quotes the model bench's bandwidth error. Note 31 records a failure at a crossing that was mended later, in notes 34 to 38. Note 32 gives schematic and extracted figures side by side, each marked, and tries its changes in development decks only. Note 33 traces the supply-rejection misses of note 31 on the extracted core, in development decks that give each block its own supply. Notes 34 to 39 come from `signoff sim` runs on the extracted core and from development decks on the schematic, each marked, taken while the output CM loop was redesigned; the runs named e1 to e3 are `signoff sim` runs of 2026-12-26 at the five sign-off corners on three successive states of it: e1 with xsa2 four times xsa and the sink drive its diode alone, e2 with xsa2 matched to xsa, and e3 with xrsd added, all three with Rz at l=3.25, which is now l=2.25 (note 39). Note 40 comes from Icarus runs of the sequencer's testbench around the model. Notes 41 and 42 come from `signoff sim` runs on the extracted core with bias and fbnet on their schematics, on copies of the project in development folders where a note says so, and from one-device decks where a note says so. Note 43 comes from `signoff sim` runs of the model bench on the extracted core with bias and fbnet on their schematics, and from one-device decks where it says so. Note 44 gives figures of the extracted core from the `signoff sim` runs that it names, and figures of the schematic from development decks, each marked. Note 45 gives figures of the extracted core from the `signoff sim` and `make signoff` runs that it names, and figures of the schematic from development decks and a one-device deck, each marked. Note 46 gives figures of the extracted core from the `signoff sim` and `make signoff` runs that it names and from development decks, some of them on edited copies of the extracted netlist where it says so, and figures of the schematic from development decks, each marked.
