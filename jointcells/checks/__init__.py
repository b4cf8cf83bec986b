"""The project's own layout checks, for what the kit's DRC and LVS decks do not see."""
