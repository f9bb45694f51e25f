* hold pull on {net}: samples the DC level, holds it while HC_{tag} is 1
VHC_{tag} hc_{tag} 0 {pwl}
RHL_{tag} hl_{tag} {node} 1e12
CHL_{tag} hl_{tag} 0 1e-6
BHP_{tag} {node} 0 I = v(hc_{tag}) * (v({node}) - v(hl_{tag}))
