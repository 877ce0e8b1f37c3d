* run at tt, 3.3 V, -40 C
