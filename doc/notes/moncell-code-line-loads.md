# moncell: switched loads drew their charge through the code lines

The first cell switched each load capacitor by its source and drain, which were tied to the code line itself. With the code line driven through 3 kΩ and 10 fF, as a register output and its wire would drive it, a cell at trim code 8 read −5.9 ps instead of 0, and the difference of one step shrank to about a third. The inverted channel of each capacitor takes its charge from the code line during the edge, so the line sags and the load partly disappears, by an amount that depends on the line's impedance.

Each load capacitor now hangs on its own node, which an NMOS switch ties to vss when its code bit is high. The code line drives only the switch gate, and the same case reads within 0.05 ps of an ideal code line.

Run: cell tuning deck with the code lines through 3 kΩ and 10 fF, tt.
