* Empty model library for decks that simulate only behavioural test cells
.lib tt
.endl tt
