# Design notes

Each note records one design failure met while the circuit was built and drawn, with its cause and its fix. Every figure comes from an ngspice simulation (a `signoff sim` or `signoff run` of the named bench, or a development deck of the same circuit) at the corner named, or at tt where none is named. Notes 01 to 20 are from the schematic. Notes 21 to 31 are from the extracted layout of the core, with bias and fbnet on their schematics, unless a figure says schematic or a deck holds the routed sequencer alone. Note 25 quotes the model, from Icarus runs of the model bench, and note 30 quotes the model bench's bandwidth error. Note 31 records a failure at a crossing that is not mended yet. Note 32 gives schematic and extracted figures side by side, each marked, and tries its changes in development decks only.
