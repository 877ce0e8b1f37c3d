* run at ff, 3.6 V, 25 C
