"""ngspice decks of every set, made from the templates under templates/."""
