# sspll_ctrl: COUNT read the band that FINE left behind

The first sspll_ctrl stored every fine count in the COUNT register as it came in. FINE measures the found band and then steps, so when the last band it measured was farther from 8 GHz than the one before, it went back to the earlier band while COUNT still held the later count. In the logic bench's normal_lock case COUNT read 1029 (8.035 GHz, band 15) with the loop locked on band 16, whose count is 1022. The sequencer now writes the kept band's count into COUNT when it goes back, and normal_lock checks COUNT against the locked band's frequency.
