# Stub deck for the decks bench tests: a summary saying status 0 from a run that exits 1
File.write($summary, "cell stub status 0 WO.EXT 0\ncount WO.EXT 0\nstatus 0\n")
exit(1)
