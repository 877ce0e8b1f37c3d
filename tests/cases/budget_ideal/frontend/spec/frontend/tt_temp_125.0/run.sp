* run at tt, 3.3 V, 125 C
