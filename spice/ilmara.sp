* ------------------------------------------------------------------------------
* ilmara.sp: one shaper channel with its own rest divider, top level
* ------------------------------------------------------------------------------
* An array shares one rest_divider among its channels through their rest port.

.include channel.sp

.subckt ilmara in out qinj tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire
+ vdd dvdd vss
xch   in out qinj rest tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire vdd dvdd vss
+ channel
xrest rest vdd vss rest_divider
xw_rest rest vss cparasitic c=20f
.ends ilmara
