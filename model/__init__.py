# Behavioural model of the red-LED driver and its code picks
