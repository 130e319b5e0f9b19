twin capacitor ratios

* Each capacitor of every double-sampled branch sits alone between an AC source on its top plate
* and ground on its bottom plate, so the bottom-plate parasitic carries no current and the
* source's current at 1 MHz is 2 pi f C. Twin a transfers on phase 1, twin b on phase 2, and the
* ratio error of a pair is Cb/Ca - 1 on one side of the differential path.
.include $ROOT/spice/ladder_caps.spice

* in, I1's input branch
Vinap topinap 0 dc 0 ac 1
Xinap topinap 0 0 cap_in_a
Vinbp topinbp 0 dc 0 ac 1
Xinbp topinbp 0 0 cap_in_b
Vinan topinan 0 dc 0 ac 1
Xinan topinan 0 0 cap_in_a
Vinbn topinbn 0 dc 0 ac 1
Xinbn topinbn 0 0 cap_in_b

* t1, I1's termination
Vt1ap topt1ap 0 dc 0 ac 1
Xt1ap topt1ap 0 0 cap_t1_a
Vt1bp topt1bp 0 dc 0 ac 1
Xt1bp topt1bp 0 0 cap_t1_b
Vt1an topt1an 0 dc 0 ac 1
Xt1an topt1an 0 0 cap_t1_a
Vt1bn topt1bn 0 dc 0 ac 1
Xt1bn topt1bn 0 0 cap_t1_b

* e21, Y2 into I1
Ve21ap tope21ap 0 dc 0 ac 1
Xe21ap tope21ap 0 0 cap_e21_a
Ve21bp tope21bp 0 dc 0 ac 1
Xe21bp tope21bp 0 0 cap_e21_b
Ve21an tope21an 0 dc 0 ac 1
Xe21an tope21an 0 0 cap_e21_a
Ve21bn tope21bn 0 dc 0 ac 1
Xe21bn tope21bn 0 0 cap_e21_b

* d12, V1 into I2
Vd12ap topd12ap 0 dc 0 ac 1
Xd12ap topd12ap 0 0 cap_d12_a
Vd12bp topd12bp 0 dc 0 ac 1
Xd12bp topd12bp 0 0 cap_d12_b
Vd12an topd12an 0 dc 0 ac 1
Xd12an topd12an 0 0 cap_d12_a
Vd12bn topd12bn 0 dc 0 ac 1
Xd12bn topd12bn 0 0 cap_d12_b

* d32, V3 into I2
Vd32ap topd32ap 0 dc 0 ac 1
Xd32ap topd32ap 0 0 cap_d32_a
Vd32bp topd32bp 0 dc 0 ac 1
Xd32bp topd32bp 0 0 cap_d32_b
Vd32an topd32an 0 dc 0 ac 1
Xd32an topd32an 0 0 cap_d32_a
Vd32bn topd32bn 0 dc 0 ac 1
Xd32bn topd32bn 0 0 cap_d32_b

* e23, Y2 into I3
Ve23ap tope23ap 0 dc 0 ac 1
Xe23ap tope23ap 0 0 cap_e23_a
Ve23bp tope23bp 0 dc 0 ac 1
Xe23bp tope23bp 0 0 cap_e23_b
Ve23an tope23an 0 dc 0 ac 1
Xe23an tope23an 0 0 cap_e23_a
Ve23bn tope23bn 0 dc 0 ac 1
Xe23bn tope23bn 0 0 cap_e23_b

* e43, Y4 into I3
Ve43ap tope43ap 0 dc 0 ac 1
Xe43ap tope43ap 0 0 cap_e43_a
Ve43bp tope43bp 0 dc 0 ac 1
Xe43bp tope43bp 0 0 cap_e43_b
Ve43an tope43an 0 dc 0 ac 1
Xe43an tope43an 0 0 cap_e43_a
Ve43bn tope43bn 0 dc 0 ac 1
Xe43bn tope43bn 0 0 cap_e43_b

* d34, V3 into I4
Vd34ap topd34ap 0 dc 0 ac 1
Xd34ap topd34ap 0 0 cap_d34_a
Vd34bp topd34bp 0 dc 0 ac 1
Xd34bp topd34bp 0 0 cap_d34_b
Vd34an topd34an 0 dc 0 ac 1
Xd34an topd34an 0 0 cap_d34_a
Vd34bn topd34bn 0 dc 0 ac 1
Xd34bn topd34bn 0 0 cap_d34_b

* d54, V5 into I4
Vd54ap topd54ap 0 dc 0 ac 1
Xd54ap topd54ap 0 0 cap_d54_a
Vd54bp topd54bp 0 dc 0 ac 1
Xd54bp topd54bp 0 0 cap_d54_b
Vd54an topd54an 0 dc 0 ac 1
Xd54an topd54an 0 0 cap_d54_a
Vd54bn topd54bn 0 dc 0 ac 1
Xd54bn topd54bn 0 0 cap_d54_b

* t5, I5's termination
Vt5ap topt5ap 0 dc 0 ac 1
Xt5ap topt5ap 0 0 cap_t5_a
Vt5bp topt5bp 0 dc 0 ac 1
Xt5bp topt5bp 0 0 cap_t5_b
Vt5an topt5an 0 dc 0 ac 1
Xt5an topt5an 0 0 cap_t5_a
Vt5bn topt5bn 0 dc 0 ac 1
Xt5bn topt5bn 0 0 cap_t5_b

* e45, Y4 into I5
Ve45ap tope45ap 0 dc 0 ac 1
Xe45ap tope45ap 0 0 cap_e45_a
Ve45bp tope45bp 0 dc 0 ac 1
Xe45bp tope45bp 0 0 cap_e45_b
Ve45an tope45an 0 dc 0 ac 1
Xe45an tope45an 0 0 cap_e45_a
Ve45bn tope45bn 0 dc 0 ac 1
Xe45bn tope45bn 0 0 cap_e45_b

.control
ac lin 1 1meg 1meg

* take each pair's ratio error in percent
let worst = 0
foreach branch in t1 e21 d12 d32 e23 e43 d34 d54 t5 e45
  foreach side p n
    let ca = mag(i(v{$branch}a{$side}))
    let cb = mag(i(v{$branch}b{$side}))
    let error = 100*(cb/ca - 1)
    if abs(error) gt worst
      let worst = abs(error)
    end
    echo "twin_{$branch}_{$side}_pct = $&error"
  end
end

* report the worst magnitude
let twin_worst_pct = worst
echo "twin_worst_pct = $&twin_worst_pct"
.endc
.end
