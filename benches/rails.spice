* LEVEL-SHIFTER RAILS
* Included inside a .control block after an analysis, with rails_path set to the instance of cobias_open and rails_vddh to its VDDH node.
* An output more than 2 % of VDDH from both rails at the last point voids the run.
foreach rails_node d7 d6 d5 d4 d3 d2 d1 d0 rst5 d7b d6b d5b d4b d3b d2b d1b d0b rst5b
  let rails_level = v({$rails_path}.$rails_node)
  let rails_supply = v($rails_vddh)
  let rails_last = rails_level
  let rails_top = rails_supply
  if length(rails_level) > 1
    let rails_last = rails_level[length(rails_level)-1]
    let rails_top = rails_supply[length(rails_supply)-1]
  end
  if rails_last > 0.02*rails_top and rails_last < 0.98*rails_top
    echo "Error: level-shifter output $rails_node is at $&rails_last V, off its rails"
  end
end
