* ------------------------------------------------------------------------------
* trim_word.inc    trim pins from a swept word source
* ------------------------------------------------------------------------------
* The deck supplies vdd_src and rtrim. vword holds the word, 27 unless the
* deck alters or sweeps it. Each pin level follows the supply source, so a
* high pin stays at the supply when the supply is altered, and sits behind the
* pin driver's resistance.

vword word 0 27
rword word 0 1meg
btrim0 trim0_src 0 v = v(vdd_src) * (floor(v(word) / 1 + 0.25) - 2 * floor(v(word) / 2 + 0.125))
btrim1 trim1_src 0 v = v(vdd_src) * (floor(v(word) / 2 + 0.125) - 2 * floor(v(word) / 4 + 0.0625))
btrim2 trim2_src 0 v = v(vdd_src) * (floor(v(word) / 4 + 0.0625) - 2 * floor(v(word) / 8 + 0.03125))
btrim3 trim3_src 0 v = v(vdd_src) * (floor(v(word) / 8 + 0.03125) - 2 * floor(v(word) / 16 + 0.015625))
btrim4 trim4_src 0 v = v(vdd_src) * (floor(v(word) / 16 + 0.015625) - 2 * floor(v(word) / 32 + 0.0078125))
btrim5 trim5_src 0 v = v(vdd_src) * (floor(v(word) / 32 + 0.0078125) - 2 * floor(v(word) / 64 + 0.00390625))
rtrim0 trim0_src trim0 {rtrim}
rtrim1 trim1_src trim1 {rtrim}
rtrim2 trim2_src trim2 {rtrim}
rtrim3 trim3_src trim3 {rtrim}
rtrim4 trim4_src trim4 {rtrim}
rtrim5 trim5_src trim5 {rtrim}
