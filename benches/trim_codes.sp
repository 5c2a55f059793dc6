* Well trim code of each process, written by scripts/trim.py from the sampler_spur bench
.param trim_code = {process_id == 1 ? 7 : (process_id == 2 ? 7 : (process_id == 3 ? 7 : (process_id == 4 ? 7 : 7)))}
.param trim2 = {floor(trim_code / 4)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
