# Stub deck for the decks bench tests: a summary with no count line, exit 0
File.write($summary, "cell stub status 0 WO.EXT 0\nstatus 0\n")
