# Design failures

Each failure met while designing, its cause and its fix; and the attempts
on any limit still missed. Figures name the bench and corner that made them;
all are schematic-level (no layout is drawn yet).

