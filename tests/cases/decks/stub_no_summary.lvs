# Stub deck for the decks bench tests: no summary written, exit 0
