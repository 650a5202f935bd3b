* ==========================================================================
* biasgen.spice          reference mirror, trim DAC and OTA biases
* ==========================================================================
* The DAC sinks iref (20 + code)/104 from the vbp diode, so every OTA unit
* carries 0.5 uA at code 6 and 2 uA of reference. Each branch is built
* from the OTA units that it sets, and the cascode gates are tapped off
* the vbp and CMFB reference branches, so they draw no current of their
* own. Every current the filter draws from vdd but the clock's scales
* with the code, which is read once at test and held, so each mirror's
* output sits at its diode's drain voltage over supply and temperature.

.subckt biasgen iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn vbcm vcm vdd vss

* --------------------------------------------------------------------------
* Reference and trim DAC
* --------------------------------------------------------------------------
* reference diode, 104 units
xmr000 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; dac unit, 19.2 nA, 32 um2 so that the bits track the fixed part
xmr001 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr002 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr003 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr004 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr005 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr006 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr007 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr008 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr009 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr010 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr011 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr012 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr013 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr014 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr015 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr016 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr017 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr018 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr019 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr020 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr021 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr022 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr023 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr024 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr025 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr026 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr027 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr028 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr029 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr030 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr031 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr032 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr033 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr034 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr035 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr036 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr037 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr038 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr039 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr040 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr041 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr042 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr043 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr044 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr045 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr046 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr047 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr048 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr049 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr050 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr051 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr052 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr053 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr054 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr055 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr056 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr057 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr058 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr059 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr060 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr061 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr062 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr063 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr064 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr065 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr066 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr067 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr068 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr069 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr070 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr071 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr072 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr073 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr074 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr075 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr076 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr077 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr078 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr079 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr080 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr081 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr082 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr083 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr084 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr085 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr086 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr087 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr088 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr089 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr090 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr091 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr092 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr093 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr094 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr095 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr096 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr097 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr098 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr099 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr100 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr101 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr102 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA
xmr103 dr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.2 nA

* Both cascodes take their gates from iref and run at one density at code
* 6, so the DAC drains (dn) follow the reference drains (dr) while vbpc
* swings from 0.30 V at ss_cold to 0.87 V at ff_hot.
xmrc0 iref iref dr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; reference cascode, 0.5 uA, weak inversion puts dr 0.13 to 0.16 V up, above the units' vdsat
xmrc1 iref iref dr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; as xmrc0, 0.5 uA
xmrc2 iref iref dr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; as xmrc0, 0.5 uA
xmrc3 iref iref dr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; as xmrc0, 0.5 uA
xmdc vbpc iref dn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; DAC cascode, 0.5 uA at code 6, one reference cascode unit; l=1 keeps dn still as vbpc moves

* fixed part, 20 units
xmf00 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf01 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf02 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf03 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf04 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf05 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf06 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf07 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf08 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf09 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf10 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf11 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf12 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf13 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf14 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf15 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf16 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf17 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf18 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA
xmf19 dn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr000, 19.3 nA

* bit 0, 1 unit
xmb0_0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xms0 dn trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, off at code 6

* bit 1, 2 units
xmb1_0 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb1_1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xms1 dn trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, 38.6 nA, drops under 1 mV

* bit 2, 4 units
xmb2_0 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_1 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xmb2_3 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, 19.3 nA
xms2 dn trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, 77.3 nA, drops under 1 mV

* bit 3, 8 units
xmb3_0 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_1 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_2 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_4 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_5 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_6 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xmb3_7 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; as xmr000, off at code 6
xms3 dn trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch, off at code 6

* --------------------------------------------------------------------------
* vbp diode and pmos cascode bias
* --------------------------------------------------------------------------
* The diode is a top unit under a fifth of the OTA's pmos cascode, so it
* works at the top units' drain voltage. vbpc is tapped below it through
* xrp, which sets how far the top units sit above their vdsat.
xmp0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; vbp diode, 0.50 uA, one OTA top unit
xmc0 vbp vbpc p0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, the OTA's pmos cascode at a fifth of its width and current
xrp vbp vbpc vss sky130_fd_pr__res_high_po_0p35 l=130                                        ; 0.50 uA, 66 mV, leaves the top units 40 to 69 mV above vdsat over the corners

* --------------------------------------------------------------------------
* Tail diode
* --------------------------------------------------------------------------
* Three feed units and three diode units, so that their mismatch against
* the OTA's 22 tail units stays inside the trim budget. The diode sits
* under a replica of the input device with its gate at vcm, so its drain
* (tn) follows the OTA's tail node, 0.25 V at ss_cold to 0.53 V at ff_hot.
xmp1a p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; 0.50 uA, top unit feeding the tail diode
xmp1b p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; as xmp1a, 0.50 uA
xmp1c p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58      ; as xmp1a, 0.50 uA
xmc1a vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, as xmc0, holds the feed at the top units' drain voltage
xmc1b vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xmc1a, 0.50 uA
xmc1c vbn vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xmc1a, 0.50 uA
xmi vbn vcm tn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; input replica, 1.5 uA, two of the input pair's 6 um fingers at 0.8 of its density
xmn1a tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; tail diode, 0.50 uA, one OTA tail unit
xmn1b tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; as xmn1a, 0.50 uA
xmn1c tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; as xmn1a, 0.50 uA

* --------------------------------------------------------------------------
* CMFB reference and nmos cascode bias
* --------------------------------------------------------------------------
* One bottom unit under a fifth of the OTA's nmos cascode, so that it
* works at the bottom node's voltage. Its fifteen resistors carry a fifth
* of the current of the OTA's three, with the same drop. vbnc is tapped
* above vbcm through xrn, which places the bottom node.
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58       ; 0.50 uA, top unit feeding the CMFB reference
xmc2 vbnc vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; 0.50 uA, as xmc0
xrn vbnc vbcm vss sky130_fd_pr__res_high_po_0p35 l=310                                        ; 0.50 uA, 155 mV, puts the bottom node at 0.285 V at ss_hot
xmn2 vbcm vbnc n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; 0.50 uA, the OTA's nmos cascode at a fifth of its width and current
xmn3 n2 vbcm dcm00 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; CMFB reference, 0.50 uA, one OTA bottom unit
xrc00 dcm00 dcm01 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; OTA degeneration unit, 0.50 uA, 4 mV
xrc01 dcm01 dcm02 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc02 dcm02 dcm03 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc03 dcm03 dcm04 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc04 dcm04 dcm05 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc05 dcm05 dcm06 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc06 dcm06 dcm07 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc07 dcm07 dcm08 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc08 dcm08 dcm09 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc09 dcm09 dcm10 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc10 dcm10 dcm11 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc11 dcm11 dcm12 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc12 dcm12 dcm13 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc13 dcm13 dcm14 vss sky130_fd_pr__res_high_po_0p35 l=7.5                                    ; as xrc00, 0.50 uA, 4 mV
xrc14 dcm14 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5                                      ; as xrc00, 0.50 uA, 4 mV

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvbp vbp vss 10f   ; estimate, runs to the OTA
cwvbn vbn vss 10f   ; estimate
cwpc vbpc vss 10f   ; estimate
cwnc vbnc vss 10f   ; estimate
cwcm vbcm vss 10f   ; estimate

.ends biasgen
