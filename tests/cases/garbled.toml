[tsense_bias
pair_ratio = 8
