# Figures cut by ngspice's messages

The first model bench read the figures of its block deck from ngspice's log. At tt (extracted) one of them came back as `bias0_current_im = 1.4365664346e-0Note: Starting dynamic gmin stepping`, because ngspice writes its notes to stderr unbuffered while its printed values wait in the stdout buffer, and the harness sends both to one file. The fit then stopped with a figure that was not printed.

The model bench's decks now print their figures with `print ... >> results.txt`, a file that ngspice writes nothing else to, and the fit reads only that file.
