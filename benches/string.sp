caval string
* string alone between the ladder's ends, all taps written out

.include $ROOT/build/caval_ladder.spice

* operating points are read to 1 uV
.options reltol=1e-6

* reference and window ladder
vref vref 0 {vref}
xladder vref tap_0_ tap_1024_ 0
+ gate_lo6 gate_lo5 gate_lo4 gate_lo3 gate_lo2 gate_lo1 gate_lo0 gate_hi6 gate_hi5 gate_hi4 gate_hi3 gate_hi2 gate_hi1 gate_hi0 caval_ladder

* trim switches at the reset words (bottom 62, top 49), gates on vref or 0, because the string
* alone has no supply; a gate on vref turns an NMOS on and holds a PMOS off
vgatelo0 gate_lo0 vref 0
vgatelo1 gate_lo1 0 0
vgatelo2 gate_lo2 0 0
vgatelo3 gate_lo3 0 0
vgatelo4 gate_lo4 0 0
vgatelo5 gate_lo5 0 0
vgatelo6 gate_lo6 vref 0
vgatehi0 gate_hi0 0 0
vgatehi1 gate_hi1 vref 0
vgatehi2 gate_hi2 vref 0
vgatehi3 gate_hi3 vref 0
vgatehi4 gate_hi4 0 0
vgatehi5 gate_hi5 0 0
vgatehi6 gate_hi6 vref 0

* string, ports tap[1024] down to tap[0], then vss
xstring tap_1024_ tap_1023_ tap_1022_ tap_1021_ tap_1020_ tap_1019_ tap_1018_ tap_1017_ tap_1016_ tap_1015_ tap_1014_ tap_1013_ tap_1012_ tap_1011_
+ tap_1010_ tap_1009_ tap_1008_ tap_1007_ tap_1006_ tap_1005_ tap_1004_ tap_1003_ tap_1002_ tap_1001_ tap_1000_ tap_999_ tap_998_ tap_997_
+ tap_996_ tap_995_ tap_994_ tap_993_ tap_992_ tap_991_ tap_990_ tap_989_ tap_988_ tap_987_ tap_986_ tap_985_ tap_984_ tap_983_
+ tap_982_ tap_981_ tap_980_ tap_979_ tap_978_ tap_977_ tap_976_ tap_975_ tap_974_ tap_973_ tap_972_ tap_971_ tap_970_ tap_969_
+ tap_968_ tap_967_ tap_966_ tap_965_ tap_964_ tap_963_ tap_962_ tap_961_ tap_960_ tap_959_ tap_958_ tap_957_ tap_956_ tap_955_
+ tap_954_ tap_953_ tap_952_ tap_951_ tap_950_ tap_949_ tap_948_ tap_947_ tap_946_ tap_945_ tap_944_ tap_943_ tap_942_ tap_941_
+ tap_940_ tap_939_ tap_938_ tap_937_ tap_936_ tap_935_ tap_934_ tap_933_ tap_932_ tap_931_ tap_930_ tap_929_ tap_928_ tap_927_
+ tap_926_ tap_925_ tap_924_ tap_923_ tap_922_ tap_921_ tap_920_ tap_919_ tap_918_ tap_917_ tap_916_ tap_915_ tap_914_ tap_913_
+ tap_912_ tap_911_ tap_910_ tap_909_ tap_908_ tap_907_ tap_906_ tap_905_ tap_904_ tap_903_ tap_902_ tap_901_ tap_900_ tap_899_
+ tap_898_ tap_897_ tap_896_ tap_895_ tap_894_ tap_893_ tap_892_ tap_891_ tap_890_ tap_889_ tap_888_ tap_887_ tap_886_ tap_885_
+ tap_884_ tap_883_ tap_882_ tap_881_ tap_880_ tap_879_ tap_878_ tap_877_ tap_876_ tap_875_ tap_874_ tap_873_ tap_872_ tap_871_
+ tap_870_ tap_869_ tap_868_ tap_867_ tap_866_ tap_865_ tap_864_ tap_863_ tap_862_ tap_861_ tap_860_ tap_859_ tap_858_ tap_857_
+ tap_856_ tap_855_ tap_854_ tap_853_ tap_852_ tap_851_ tap_850_ tap_849_ tap_848_ tap_847_ tap_846_ tap_845_ tap_844_ tap_843_
+ tap_842_ tap_841_ tap_840_ tap_839_ tap_838_ tap_837_ tap_836_ tap_835_ tap_834_ tap_833_ tap_832_ tap_831_ tap_830_ tap_829_
+ tap_828_ tap_827_ tap_826_ tap_825_ tap_824_ tap_823_ tap_822_ tap_821_ tap_820_ tap_819_ tap_818_ tap_817_ tap_816_ tap_815_
+ tap_814_ tap_813_ tap_812_ tap_811_ tap_810_ tap_809_ tap_808_ tap_807_ tap_806_ tap_805_ tap_804_ tap_803_ tap_802_ tap_801_
+ tap_800_ tap_799_ tap_798_ tap_797_ tap_796_ tap_795_ tap_794_ tap_793_ tap_792_ tap_791_ tap_790_ tap_789_ tap_788_ tap_787_
+ tap_786_ tap_785_ tap_784_ tap_783_ tap_782_ tap_781_ tap_780_ tap_779_ tap_778_ tap_777_ tap_776_ tap_775_ tap_774_ tap_773_
+ tap_772_ tap_771_ tap_770_ tap_769_ tap_768_ tap_767_ tap_766_ tap_765_ tap_764_ tap_763_ tap_762_ tap_761_ tap_760_ tap_759_
+ tap_758_ tap_757_ tap_756_ tap_755_ tap_754_ tap_753_ tap_752_ tap_751_ tap_750_ tap_749_ tap_748_ tap_747_ tap_746_ tap_745_
+ tap_744_ tap_743_ tap_742_ tap_741_ tap_740_ tap_739_ tap_738_ tap_737_ tap_736_ tap_735_ tap_734_ tap_733_ tap_732_ tap_731_
+ tap_730_ tap_729_ tap_728_ tap_727_ tap_726_ tap_725_ tap_724_ tap_723_ tap_722_ tap_721_ tap_720_ tap_719_ tap_718_ tap_717_
+ tap_716_ tap_715_ tap_714_ tap_713_ tap_712_ tap_711_ tap_710_ tap_709_ tap_708_ tap_707_ tap_706_ tap_705_ tap_704_ tap_703_
+ tap_702_ tap_701_ tap_700_ tap_699_ tap_698_ tap_697_ tap_696_ tap_695_ tap_694_ tap_693_ tap_692_ tap_691_ tap_690_ tap_689_
+ tap_688_ tap_687_ tap_686_ tap_685_ tap_684_ tap_683_ tap_682_ tap_681_ tap_680_ tap_679_ tap_678_ tap_677_ tap_676_ tap_675_
+ tap_674_ tap_673_ tap_672_ tap_671_ tap_670_ tap_669_ tap_668_ tap_667_ tap_666_ tap_665_ tap_664_ tap_663_ tap_662_ tap_661_
+ tap_660_ tap_659_ tap_658_ tap_657_ tap_656_ tap_655_ tap_654_ tap_653_ tap_652_ tap_651_ tap_650_ tap_649_ tap_648_ tap_647_
+ tap_646_ tap_645_ tap_644_ tap_643_ tap_642_ tap_641_ tap_640_ tap_639_ tap_638_ tap_637_ tap_636_ tap_635_ tap_634_ tap_633_
+ tap_632_ tap_631_ tap_630_ tap_629_ tap_628_ tap_627_ tap_626_ tap_625_ tap_624_ tap_623_ tap_622_ tap_621_ tap_620_ tap_619_
+ tap_618_ tap_617_ tap_616_ tap_615_ tap_614_ tap_613_ tap_612_ tap_611_ tap_610_ tap_609_ tap_608_ tap_607_ tap_606_ tap_605_
+ tap_604_ tap_603_ tap_602_ tap_601_ tap_600_ tap_599_ tap_598_ tap_597_ tap_596_ tap_595_ tap_594_ tap_593_ tap_592_ tap_591_
+ tap_590_ tap_589_ tap_588_ tap_587_ tap_586_ tap_585_ tap_584_ tap_583_ tap_582_ tap_581_ tap_580_ tap_579_ tap_578_ tap_577_
+ tap_576_ tap_575_ tap_574_ tap_573_ tap_572_ tap_571_ tap_570_ tap_569_ tap_568_ tap_567_ tap_566_ tap_565_ tap_564_ tap_563_
+ tap_562_ tap_561_ tap_560_ tap_559_ tap_558_ tap_557_ tap_556_ tap_555_ tap_554_ tap_553_ tap_552_ tap_551_ tap_550_ tap_549_
+ tap_548_ tap_547_ tap_546_ tap_545_ tap_544_ tap_543_ tap_542_ tap_541_ tap_540_ tap_539_ tap_538_ tap_537_ tap_536_ tap_535_
+ tap_534_ tap_533_ tap_532_ tap_531_ tap_530_ tap_529_ tap_528_ tap_527_ tap_526_ tap_525_ tap_524_ tap_523_ tap_522_ tap_521_
+ tap_520_ tap_519_ tap_518_ tap_517_ tap_516_ tap_515_ tap_514_ tap_513_ tap_512_ tap_511_ tap_510_ tap_509_ tap_508_ tap_507_
+ tap_506_ tap_505_ tap_504_ tap_503_ tap_502_ tap_501_ tap_500_ tap_499_ tap_498_ tap_497_ tap_496_ tap_495_ tap_494_ tap_493_
+ tap_492_ tap_491_ tap_490_ tap_489_ tap_488_ tap_487_ tap_486_ tap_485_ tap_484_ tap_483_ tap_482_ tap_481_ tap_480_ tap_479_
+ tap_478_ tap_477_ tap_476_ tap_475_ tap_474_ tap_473_ tap_472_ tap_471_ tap_470_ tap_469_ tap_468_ tap_467_ tap_466_ tap_465_
+ tap_464_ tap_463_ tap_462_ tap_461_ tap_460_ tap_459_ tap_458_ tap_457_ tap_456_ tap_455_ tap_454_ tap_453_ tap_452_ tap_451_
+ tap_450_ tap_449_ tap_448_ tap_447_ tap_446_ tap_445_ tap_444_ tap_443_ tap_442_ tap_441_ tap_440_ tap_439_ tap_438_ tap_437_
+ tap_436_ tap_435_ tap_434_ tap_433_ tap_432_ tap_431_ tap_430_ tap_429_ tap_428_ tap_427_ tap_426_ tap_425_ tap_424_ tap_423_
+ tap_422_ tap_421_ tap_420_ tap_419_ tap_418_ tap_417_ tap_416_ tap_415_ tap_414_ tap_413_ tap_412_ tap_411_ tap_410_ tap_409_
+ tap_408_ tap_407_ tap_406_ tap_405_ tap_404_ tap_403_ tap_402_ tap_401_ tap_400_ tap_399_ tap_398_ tap_397_ tap_396_ tap_395_
+ tap_394_ tap_393_ tap_392_ tap_391_ tap_390_ tap_389_ tap_388_ tap_387_ tap_386_ tap_385_ tap_384_ tap_383_ tap_382_ tap_381_
+ tap_380_ tap_379_ tap_378_ tap_377_ tap_376_ tap_375_ tap_374_ tap_373_ tap_372_ tap_371_ tap_370_ tap_369_ tap_368_ tap_367_
+ tap_366_ tap_365_ tap_364_ tap_363_ tap_362_ tap_361_ tap_360_ tap_359_ tap_358_ tap_357_ tap_356_ tap_355_ tap_354_ tap_353_
+ tap_352_ tap_351_ tap_350_ tap_349_ tap_348_ tap_347_ tap_346_ tap_345_ tap_344_ tap_343_ tap_342_ tap_341_ tap_340_ tap_339_
+ tap_338_ tap_337_ tap_336_ tap_335_ tap_334_ tap_333_ tap_332_ tap_331_ tap_330_ tap_329_ tap_328_ tap_327_ tap_326_ tap_325_
+ tap_324_ tap_323_ tap_322_ tap_321_ tap_320_ tap_319_ tap_318_ tap_317_ tap_316_ tap_315_ tap_314_ tap_313_ tap_312_ tap_311_
+ tap_310_ tap_309_ tap_308_ tap_307_ tap_306_ tap_305_ tap_304_ tap_303_ tap_302_ tap_301_ tap_300_ tap_299_ tap_298_ tap_297_
+ tap_296_ tap_295_ tap_294_ tap_293_ tap_292_ tap_291_ tap_290_ tap_289_ tap_288_ tap_287_ tap_286_ tap_285_ tap_284_ tap_283_
+ tap_282_ tap_281_ tap_280_ tap_279_ tap_278_ tap_277_ tap_276_ tap_275_ tap_274_ tap_273_ tap_272_ tap_271_ tap_270_ tap_269_
+ tap_268_ tap_267_ tap_266_ tap_265_ tap_264_ tap_263_ tap_262_ tap_261_ tap_260_ tap_259_ tap_258_ tap_257_ tap_256_ tap_255_
+ tap_254_ tap_253_ tap_252_ tap_251_ tap_250_ tap_249_ tap_248_ tap_247_ tap_246_ tap_245_ tap_244_ tap_243_ tap_242_ tap_241_
+ tap_240_ tap_239_ tap_238_ tap_237_ tap_236_ tap_235_ tap_234_ tap_233_ tap_232_ tap_231_ tap_230_ tap_229_ tap_228_ tap_227_
+ tap_226_ tap_225_ tap_224_ tap_223_ tap_222_ tap_221_ tap_220_ tap_219_ tap_218_ tap_217_ tap_216_ tap_215_ tap_214_ tap_213_
+ tap_212_ tap_211_ tap_210_ tap_209_ tap_208_ tap_207_ tap_206_ tap_205_ tap_204_ tap_203_ tap_202_ tap_201_ tap_200_ tap_199_
+ tap_198_ tap_197_ tap_196_ tap_195_ tap_194_ tap_193_ tap_192_ tap_191_ tap_190_ tap_189_ tap_188_ tap_187_ tap_186_ tap_185_
+ tap_184_ tap_183_ tap_182_ tap_181_ tap_180_ tap_179_ tap_178_ tap_177_ tap_176_ tap_175_ tap_174_ tap_173_ tap_172_ tap_171_
+ tap_170_ tap_169_ tap_168_ tap_167_ tap_166_ tap_165_ tap_164_ tap_163_ tap_162_ tap_161_ tap_160_ tap_159_ tap_158_ tap_157_
+ tap_156_ tap_155_ tap_154_ tap_153_ tap_152_ tap_151_ tap_150_ tap_149_ tap_148_ tap_147_ tap_146_ tap_145_ tap_144_ tap_143_
+ tap_142_ tap_141_ tap_140_ tap_139_ tap_138_ tap_137_ tap_136_ tap_135_ tap_134_ tap_133_ tap_132_ tap_131_ tap_130_ tap_129_
+ tap_128_ tap_127_ tap_126_ tap_125_ tap_124_ tap_123_ tap_122_ tap_121_ tap_120_ tap_119_ tap_118_ tap_117_ tap_116_ tap_115_
+ tap_114_ tap_113_ tap_112_ tap_111_ tap_110_ tap_109_ tap_108_ tap_107_ tap_106_ tap_105_ tap_104_ tap_103_ tap_102_ tap_101_
+ tap_100_ tap_99_ tap_98_ tap_97_ tap_96_ tap_95_ tap_94_ tap_93_ tap_92_ tap_91_ tap_90_ tap_89_ tap_88_ tap_87_
+ tap_86_ tap_85_ tap_84_ tap_83_ tap_82_ tap_81_ tap_80_ tap_79_ tap_78_ tap_77_ tap_76_ tap_75_ tap_74_ tap_73_
+ tap_72_ tap_71_ tap_70_ tap_69_ tap_68_ tap_67_ tap_66_ tap_65_ tap_64_ tap_63_ tap_62_ tap_61_ tap_60_ tap_59_
+ tap_58_ tap_57_ tap_56_ tap_55_ tap_54_ tap_53_ tap_52_ tap_51_ tap_50_ tap_49_ tap_48_ tap_47_ tap_46_ tap_45_
+ tap_44_ tap_43_ tap_42_ tap_41_ tap_40_ tap_39_ tap_38_ tap_37_ tap_36_ tap_35_ tap_34_ tap_33_ tap_32_ tap_31_
+ tap_30_ tap_29_ tap_28_ tap_27_ tap_26_ tap_25_ tap_24_ tap_23_ tap_22_ tap_21_ tap_20_ tap_19_ tap_18_ tap_17_
+ tap_16_ tap_15_ tap_14_ tap_13_ tap_12_ tap_11_ tap_10_ tap_9_ tap_8_ tap_7_ tap_6_ tap_5_ tap_4_ tap_3_
+ tap_2_ tap_1_ tap_0_ 0 caval_string

.control

* save only the taps
let k = 0
while k < 1025
  set kk = "$&k"
  save tap_{$kk}_
  let k = k + 1
end
op

* check the window ends
let bottom = v(tap_0_)
let top = v(tap_1024_)
echo "string: tap 0 at $&bottom V, tap 1024 at $&top V"
if top - bottom < 0.2
  echo "string: error: window is not open"
  quit
end

* write every tap for the extractor, indexed by code
let codes = vector(1025)
let taps = vector(1025)
let k = 0
while k < 1025
  set kk = "$&k"
  let taps[k] = v(tap_{$kk}_)
  let k = k + 1
end
setscale codes
wrdata taps.txt taps
echo "string: wrote 1025 taps"
.endc
.end
