# Design notes

Each note records one design failure met while simulating the schematic netlists, with its cause, its
fix and the bench that showed it. No note rests on an extracted layout or on the model, since neither
exists yet.
