# Stub deck for the decks bench tests: a clean summary of nmos_640 and no netlist, exit 0
File.write($summary, "cell nmos_640 status 0 WO.EXT 0\ncount WO.EXT 0\nstatus 0\n")
