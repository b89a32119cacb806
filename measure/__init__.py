# Link measurements of the red-LED driver
