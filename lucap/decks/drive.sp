* drive pull on {net}: forces the level DR_{tag} while DC_{tag} is 1
VDC_{tag} dc_{tag} 0 {pwl}
VDR_{tag} dr_{tag} 0 {pwl}
VDM_{tag} {node} dp_{tag} 0
BDP_{tag} dp_{tag} 0 I = v(dc_{tag}) * (v(dp_{tag}) - v(dr_{tag}))
