# Design notes

Each note records one design failure met while the first circuit was built, with its cause and its fix. Every figure in these notes comes from a schematic simulation in ngspice (a `signoff sim` run of the named bench, or a development deck of the same circuit) at the corner named, or at tt where none is named. None comes from the model or from an extracted layout.
