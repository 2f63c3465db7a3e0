* Model library with an empty tt section, for decks that hold no transistor.
.lib tt
.endl tt
