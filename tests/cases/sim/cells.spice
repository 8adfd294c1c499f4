* no cells; the RC decks hold every element
