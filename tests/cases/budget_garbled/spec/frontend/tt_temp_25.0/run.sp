* run at tt, 3.3 V, 25 C
