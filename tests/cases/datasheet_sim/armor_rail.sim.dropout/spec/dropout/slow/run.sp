* run at ff, 2.75 V, -40 C, res low, cap low
