"""Sign-off with the kit's own decks and tools, each in its own run folder."""
