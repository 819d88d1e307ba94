# frozen_string_literal: true
#
# nwb1.drc -- gate-aware NW.b1 check for nimble-tail (IHP SG13G2)
# ===============================================================
#
# Run this BESIDE the kit's run_drc.py on every layout, never instead of it.
# It checks one rule only: NW.b1 (min. PWell width between NWell regions on
# different nets, value "NW_b1" from the kit's sg13g2_tech_default.json).
#
# Why it exists
# -------------
# Our STSCL PMOS loads have their bulk tied to their own drain (an output
# net), so every load sits in its own NWell on a net that is not VDD.
# The kit deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc)
# builds NWell nets with this connect() list (quoted):
#
#   connect(nwell_drw, ntap)
#   connect(cont_drw, nactiv)
#   connect(cont_drw, pactiv)
#   ...
#   connect(ntap, cont_drw)
#   connect(ptap, cont_drw)
#   connect(poly_con, cont_drw)
#   connect(nact_fet, cont_drw)
#   connect(pact_fet, cont_drw)
#   connect(cont_drw, metal1_con)
#   ...
#   nwell_nets = nwell_drw.nets
#
# where  pactiv = activ_drw.and(psd_drw)  and  pact_fet = pactiv.and(nwell_drw)
# still contain the channel under GatPoly.  A P+ Activ shape in NWell is thus
# ONE conductor across the gate: source (VDD) and drain (tied to the well by
# an ntap) look shorted, the load's well looks like a VDD well, and
# rule_decks/feol/5_1_nwell.drc
#
#   nw_b1_l1 = nwell_nets.space(nw_b1_value.um, props_ne).polygons
#
# never fires; only NW.b (0.62 um, same net) is applied.  A 1.79 um gap
# between a load well and a kit cell's VDD well passes the kit deck.
#
# What this script does
# ---------------------
# Same layer derivations as the kit (rule_decks/layers_def.drc and
# ihp-sg13g2.drc), but source/drain = Activ NOT GatPoly, so a channel does
# not conduct.  NWell is tied to Metal1 through ntap (N+ Activ in NWell,
# N+ = Activ not (pSD or nSD-block 7/21), exactly as the kit derives nactiv)
# and Cont.  Metal1..Metal5, TopMetal1/2 with their vias are connected, so
# wells strapped in metal are one net.  Text labels are NOT used (conservative:
# a label can never merge two nets).  A well with no tie is its own net.
# Any two NWell regions on different nets closer than NW_b1 are reported.
#
# Usage:
#   klayout -b -r verify/nwb1.drc -rd in_gds=X.gds -rd topcell=T -rd report=R.lyrdb
#
# NW_b1 is read from the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/
# rule_decks/sg13g2_tech_default.json, and only from there: PDK_ROOT unset, the file
# missing or unparsable, the key missing or its value not a positive number stop the
# run with an error (verify/test_nwb1.py).

require 'json'

CATEGORY = 'NW.b1 (gate-aware)'

raise 'nwb1.drc: -rd in_gds=<file> is required' unless $in_gds && !$in_gds.empty?
raise "nwb1.drc: input GDS not found: #{$in_gds}" unless File.file?($in_gds)
raise 'nwb1.drc: -rd report=<file.lyrdb> is required' unless $report && !$report.empty?

# ---- rule value -------------------------------------------------------------
pdk = ENV['PDK_ROOT']
raise 'nwb1.drc: PDK_ROOT is not set' if pdk.nil? || pdk.empty?
json_path = File.join(pdk, 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'drc',
                      'rule_decks', 'sg13g2_tech_default.json')
raise "nwb1.drc: rule file not found: #{json_path}" unless File.file?(json_path)
begin
  rules = JSON.parse(File.read(json_path))
rescue JSON::ParserError => e
  raise "nwb1.drc: cannot parse #{json_path}: #{e.message.lines.first}"
end
drc_rules = rules.is_a?(Hash) ? rules['drc_rules'] : nil
raise "nwb1.drc: no drc_rules in #{json_path}" unless drc_rules.is_a?(Hash)
raise "nwb1.drc: key NW_b1 not found in #{json_path}" unless drc_rules.key?('NW_b1')
nw_b1_value = Float(drc_rules['NW_b1'], exception: false)
raise "nwb1.drc: bad NW_b1 value #{drc_rules['NW_b1'].inspect} in #{json_path}" unless nw_b1_value && nw_b1_value > 0
nw_b1_src = json_path

# ---- input / report ---------------------------------------------------------
in_gds = File.expand_path($in_gds)     # relative to the cwd, not to the GDS
report_path = File.expand_path($report)
if $topcell && !$topcell.empty?
  source(in_gds, $topcell)
else
  source(in_gds)
end
report("Gate-aware NW.b1 check (NW_b1 = #{nw_b1_value} um from #{nw_b1_src})", report_path)

# FLAT on purpose: in deep mode the net ids attached by .nets are per-cell
# clusters, so two instances of the same load cell whose wells are not tied
# together above the cell carry the SAME id and props_ne misses them
# (verified on tests/cases/nwb1 case c: deep -> 0, flat -> 1 violation).
flat

# ---- layers (numbers as in the kit's rule_decks/layers_def.drc) -------------
activ     = polygons(1, 0)
gatpoly   = polygons(5, 0)
cont      = polygons(6, 0)
nsd_block = polygons(7, 21)
metal1    = polygons(8, 0)
metal1_r  = polygons(8, 29)
metal2    = polygons(10, 0)
metal2_r  = polygons(10, 29)
psd       = polygons(14, 0)
via1      = polygons(19, 0)
res_drw   = polygons(24, 0)
ind_drw   = polygons(27, 0)
via2      = polygons(29, 0)
metal3    = polygons(30, 0)
metal3_r  = polygons(30, 29)
nwell     = polygons(31, 0)
nbulay    = polygons(32, 0)
via3      = polygons(49, 0)
metal4    = polygons(50, 0)
metal4_r  = polygons(50, 29)
via4      = polygons(66, 0)
metal5    = polygons(67, 0)
metal5_r  = polygons(67, 29)
mim       = polygons(36, 0)
vmim      = polygons(129, 0)
topvia1   = polygons(125, 0)
topmetal1 = polygons(126, 0)
topmetal1_r = polygons(126, 29)
polyres   = polygons(128, 0)
topvia2   = polygons(133, 0)
topmetal2 = polygons(134, 0)
topmetal2_r = polygons(134, 29)

# ---- derivations --------------------------------------------------------------
# The one deliberate difference to the kit: diffusion minus gate.
sd       = activ.not(gatpoly)                      # source/drain/taps, channel removed
nactiv   = activ.not(psd.join(nsd_block))          # kit: nactiv = activ_drw.not(psd_drw.join(nsd_block))
ntap     = nactiv.and(nwell).not(gatpoly)          # kit: ntap = nactiv.and(nwell_drw)
res_mk   = polyres.join(res_drw)
poly_con = gatpoly.not(res_mk)
m1 = metal1.not(metal1_r)
m2 = metal2.not(metal2_r)
m3 = metal3.not(metal3_r)
m4 = metal4.not(metal4_r)
m5 = metal5.not(metal5_r)
tm1 = topmetal1.not(topmetal1_r).not(ind_drw)
tm2 = topmetal2.not(topmetal2_r).not(ind_drw)
mim_via = vmim.join(topvia1).and(mim)
tv1 = topvia1.not(mim_via)

# ---- connectivity -----------------------------------------------------------
connect(nwell, ntap)        # well tie (N+ Activ in NWell)
connect(nwell, nbulay)      # NBuLay under wells ties them
connect(ntap, sd)           # tap is part of the silicided diffusion it sits in
connect(sd, cont)           # P+/N+ diffusion; NOT across the channel
connect(poly_con, cont)
connect(cont, m1)
connect(m1, via1)
connect(via1, m2)
connect(m2, via2)
connect(via2, m3)
connect(m3, via3)
connect(via3, m4)
connect(m4, via4)
connect(via4, m5)
connect(m5, tv1)
connect(tv1, tm1)
connect(tm1, topvia2)
connect(topvia2, tm2)

# One net per connected cluster; an unconnected well is its own cluster.
nwell_nets = nwell.nets

# ---- check --------------------------------------------------------------------
nw_b1_err = nwell_nets.space(nw_b1_value.um, props_ne)
nw_b1_err.output(CATEGORY,
                 "NW.b1 (gate-aware): Min. PWell width between NWell regions on different nets " \
                 "(source/drain split at the gate) is #{nw_b1_value} um")

puts "nwb1.drc: NW_b1 = #{nw_b1_value} um (#{nw_b1_src})"
puts "nwb1.drc: NWell regions = #{nwell_nets.count}, #{CATEGORY} violations = #{nw_b1_err.count}"
