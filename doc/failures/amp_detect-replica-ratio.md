# amp_detect: trip amplitude drifted with temperature

A peak follower settles below the true peak by a few V_T, because it conducts only near the crest. With the replica at twice the followers' total current the trimmed trip amplitude was 1.8 % lower at slow (125 C) and 0.7 % higher at fast (-40 C) than at tt, and at 1.35 times it moved the other way (+1.4 % and -1.0 %). The replica now runs at 1.65 times the followers' current, and R_t was then set to centre the trip at 0.45 V per side. The spread over the three corners is now -0.4 % to +0.1 % against tt in the amp_detect bench (schematic).
