# Isolbox ring width

Magic's deep n-well generator draws its NWell ring 0.365 um inside the NBuLay edge, and the kit's deck (nmosi.d) asks for an unbroken NWell and NBuLay overlap of 0.62 um around an isolated p-well with active in it. The first isolbox pair failed DRC on all four sides. The layout script now adds 0.8 um of NWell inside each NBuLay edge, and the pair passes DRC (`signoff run signoff/vco4488_pair.toml`).
