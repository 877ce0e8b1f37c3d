* run at ff, 3.6 V, 125 C
